# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, at commit 0d70964. The library held two cells, epsom_hd__cvslnand2_1 and epsom_hd__latp_1, and the sizing benches ran for those and for epsom_hd__dicep_1. The width table held the kit's 27 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 35 of them that synthesise, through drc, lvs, abutment and lef. `make check` ended after 663 s and the whole `.ci/run` after 665 s. We did not time the steps of this run one by one; the figures below are those that the tools themselves printed.

| step | command | time on 2 cores |
|---|---|---|
| unit tests | `make test` (388 tests and one listed miss), as pytest reported it | 49 s |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef`, its checks as signoff reported them | drc 13 s, lvs 22 s, abutment 27 s, lef 3 s |
| sign-off of the library | `signoff run signoff/epsom.toml`, its slowest checks: faults, abutment and drc | 30 s, 10 s and 7 s |
| whole `make check` | tests, sizing, `make width`, sign-off of the cases and `signoff run` | 663 s |
| whole `.ci/run` | installs and `make check` | 665 s |

The width table is the largest step. doc/width.md gives each case's processor time on one core. The slowest are the kit's dlclkp_1 circuit (360 s in this run, which does not route), its dlxtp_1 (95 s) and its nand4bb_1 (54 s). A case that does not route costs three routing runs a placement, one on poly and li1 and one on each met1 grid. `make width` runs the cases in a pool sized by the cores it may use.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 16 and 10 minutes for them on two cores.
