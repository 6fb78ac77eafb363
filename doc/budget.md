# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, at commit 9a2a317. The library held one cell, epsom_hd__cvslnand2_1. The width table held the kit's 26 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 29 of them that synthesise. `make check` ended after 443 s and the whole `.ci/run` after 447 s. We did not time the steps of this run one by one; the figures below are those that the tools themselves printed.

| step | command | time on 2 cores |
|---|---|---|
| unit tests | `make test` (319 tests), as pytest reported it | 44 s |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs`, its drc and lvs as signoff reported them | 12 s and 17 s |
| whole `make check` | tests, sizing, `make width`, sign-off of the cases and `signoff run` | 443 s |
| whole `.ci/run` | installs and `make check` | 447 s |

The width table is the largest step. doc/width.md gives each case's processor time on one core. The slowest are the kit's dlclkp_1 and dlxtp_1 circuits and our latch, which do not route and take 92 s to 167 s each in the run of doc/width.md; `make width` runs the cases in a pool sized by the core count.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 16 and 10 minutes for them on two cores.
