# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, at commit 7483d8a. The library held two cells, epsom_hd__cvslnand2_1 and epsom_hd__latp_1, and the sizing benches ran for those and for epsom_hd__dicep_1. The width table held the kit's 32 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 38 of them that synthesise, through drc, lvs, abutment and lef. `make check` ended after 2069 s and the whole `.ci/run` after 2071 s. We did not time the steps of this run one by one; the figures below are those that the tools themselves printed.

| step | command | time on 2 cores |
|---|---|---|
| unit tests | `make test` (428 tests and one listed miss), as pytest reported it | 132 s |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef`, its checks as signoff reported them | drc 13 s, lvs 21 s, abutment 27 s, lef 3 s |
| sign-off of the library | `signoff run signoff/epsom.toml`, its slowest checks: faults, abutment and drc | 50 s, 10 s and 6 s |
| whole `make check` | tests, sizing, the library's cells, `make width`, sign-off of the cases and `signoff run` | 2069 s |
| whole `.ci/run` | installs and `make check` | 2071 s |

The width table is the largest step, 3068 s of processor time in all in this run. doc/width.md gives each case's processor time on one core and lists the cases over a minute. The kit's latch and clock-gate circuits take most of it: sdlclkp_1 (649 s in this run), dlclkp_1 (536 s) and dlrtp_1 (512 s), none of which routes, then dlclkp_2 (309 s) and dlxtn_1 (254 s). Each placement that does not route costs three routing runs, one on poly and li1 and one on each met1 grid, and the placements with split columns of these circuits do not route. `make width` runs the cases in a pool sized by the cores it may use, the largest netlists first.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 16 and 10 minutes for them on two cores.
