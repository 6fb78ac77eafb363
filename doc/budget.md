# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone at commit 4b98c65, with an empty HOME and under `taskset -c 0,1`. It passed in 1712 s. The library held epsom_hd__cvslnand2_1, epsom_hd__dilnand2_1, epsom_hd__icg_1 and epsom_hd__latp_1. The width table held the kit's 32 circuits and the eleven cases of tests/cases/gates, two of them the DICE latch, and signoff/gates.toml the 38 that synthesise. The log has no time stamp for each step, so the steps below come from the times that the tools report and from the times at which each step wrote its last file.

| step | command | time on 2 cores |
|---|---|---|
| whole CI | `.ci/run` | 1712 s |
| unit tests | `pytest -q tests` | 194 s, as pytest reported it |
| sizing benches | `make sizing` | about 70 s |
| library | `make all` | about 410 s, 110 s of it epsom_hd__dilnand2_1 and 145 s epsom_hd__latp_1 |
| width table | `make width` after `make all` | about 960 s; its cases took 1853 s of processor time |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef` | drc 12 s, lvs 20 s, abutment 25 s, lef 2 s as signoff reported them |
| sign-off of the library | `signoff run signoff/epsom.toml` | faults 44 s, the other checks 10 s or less each as signoff reported them |

The width table does not hold its row of 10 minutes. The count of 1500 PathFinder iterations a cell is what epsom_hd__dilnand2_1 (1196) and epsom_hd__latp_1 (1401) need to route, and the cases that reach it or come near it are the slowest: dice_pairs 446 s of processor time, dice 250 s, the kit's sdlclkp_1 circuit 243 s, dlclkp_1 180 s and dlclkp_4 180 s. The placement search of dice_pairs alone took 236 s of processor time in a scratch run at commit 16baa18. The run that made the width table, at commit 623aef7 with `make width` alone on two cores, took 1146 s and 2140 s of processor time. The row stays open on signoff/pending as budget:width_table.

At commit 6ea9bad, before the stall count and the count of iterations, the whole `.ci/run` took 875 s on two cores and the width table's cases 801 s of processor time. The same cases measured 728, 801 and 836 s on two cores in three runs, which shows how much the machine's speed varies from run to run.

At commit f64407e, before the synthesis was made faster, the whole `.ci/run` took 2534 s on two cores and the width table's cases 3000 s of processor time.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 12 and 10 minutes for them on two cores.
