# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone at commit 5bbf000, with an empty HOME and under `taskset -c 0,1`, while the other six cores stood idle. It passed in 1887 s. The library held epsom_hd__cvslnand2_1, epsom_hd__dilnand2_1, epsom_hd__icg_1 and epsom_hd__latp_1. The width table held the kit's 32 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 38 of them that synthesise. The log has no time stamp for each step, so the steps below are the times that the tools report.

| step | command | time on 2 cores |
|---|---|---|
| whole CI | `.ci/run` | 1887 s |
| unit tests | `pytest -q tests` | 119 s, as pytest reported it |
| width table | `make width` after `make all` | not timed alone; its cases took 2276 s of processor time on two workers, so at least 1138 s |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef` | drc 7 s, lvs 14 s, abutment 16 s, lef 1 s as signoff reported them |
| sign-off of the library | `signoff run signoff/epsom.toml` | faults 100 s, the other checks 6 s or less each as signoff reported them |

The width table's row in the budget is 10 minutes with its sign-off, and it takes at least 19 minutes. Of its 2276 s of processor time, the kit's dlclkp_1, sdlclkp_1 and dlrtp_1 circuits took 1204 s, and the first two route at no width. The width table, Synthesised width, comes from this run.

The run before, at commit 4c8a272 with three cells, took 2623 s while synthesis runs of ours took the other six cores, and its width table 3186 s of processor time. We did not measure how much of the difference is the load on the other cores.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 12 and 10 minutes for them on two cores.
