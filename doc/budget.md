# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, at commit 81386df. The library held two cells, epsom_hd__cvslnand2_1 and epsom_hd__latp_1, and the sizing benches ran for those and for epsom_hd__dicep_1. The width table held the kit's 26 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 32 of them that synthesise. `make check` ended after 814 s and the whole `.ci/run` after 817 s. We did not time the steps of this run one by one; the figures below are those that the tools themselves printed.

| step | command | time on 2 cores |
|---|---|---|
| unit tests | `make test` (382 tests), as pytest reported it | 81 s |
| sizing benches | ngspice per corner, tt and ss, as each report gives it | 8 s and 8 s (CVSL NAND2), 18 s and 19 s (plain latch), 26 s and 31 s (DICE latch) |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs`, its drc and lvs as signoff reported them | 13 s and 20 s |
| sign-off of the library | `signoff run signoff/epsom.toml`, its slowest checks: faults, abutment and drc | 27 s, 16 s and 10 s |
| whole `make check` | tests, sizing, `make width`, sign-off of the cases and `signoff run` | 814 s |
| whole `.ci/run` | installs and `make check` | 817 s |

The width table is the largest step. doc/width.md gives each case's processor time on one core. The slowest are the kit's dlclkp_1 circuit (260 s, which does not route), its a21oi_4 (163 s, which does not route either) and its dlxtp_1 (86 s). A case that does not route now costs three routing runs a placement, one on li1 and one on each met1 grid. `make width` runs the cases in a pool sized by the cores it may use.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 16 and 10 minutes for them on two cores.
