# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone at commit 6544dff, with an empty HOME and under `taskset -c 0,1`. It passed in 2114 s. The library held epsom_hd__cvslnand2_1, epsom_hd__dilnand2_1, epsom_hd__icg_1 and epsom_hd__latp_1. The width table held the kit's 32 circuits and the eleven cases of tests/cases/gates, two of them the DICE latch, and signoff/gates.toml all 43, since every one synthesises. The log has no time stamp for each step, so the steps below come from the times that the tools report and from the times at which each step wrote its last file.

| step | command | time on 2 cores |
|---|---|---|
| whole CI | `.ci/run` | 2114 s |
| unit tests | `pytest -q tests` | 287 s, as pytest reported it, with numba compiling the path search on first use |
| sizing benches | `make sizing` | about 115 s |
| library | `make all` | about 356 s, 114 s of it epsom_hd__dilnand2_1, 109 s epsom_hd__icg_1 and 116 s epsom_hd__latp_1 |
| width table | `make width` after `make all` | about 1277 s; its cases took 2165 s of processor time |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef` | drc 16 s, lvs 27 s, abutment 37 s, lef 3 s as signoff reported them |
| sign-off of the library | `signoff run signoff/epsom.toml` | faults 47 s, the other checks 10 s or less each as signoff reported them |

The width table does not hold its row of 10 minutes. The run that made it, at commit ed724d5 with `make width` alone on two cores, took 1369 s and 2302 s of processor time. The count of 8000 PathFinder iterations a cell is what dice_pairs needs to route (6102), and that case alone took 841 s of processor time, longer than the row. Then come the kit's sdlclkp_1 circuit at 315 s, dice at 284 s and dlclkp_1 at 164 s. The placement search of dice_pairs alone took 236 s of processor time in a scratch run at commit 16baa18. In a profiled scratch run of dice at commit f2bbc7c, the placement search took about half of the time, and building the routing grids and checking each net's own wiring took most of the rest. The compiled path search took under a tenth. The row stays open on signoff/pending as budget:width_table.

At commit 4b98c65, with the path search in Python, runs of up to 60 iterations and a count of 1500, the whole `.ci/run` took 1712 s on two cores and the width table's cases 1853 s of processor time, with neither DICE case routed.

At commit 6ea9bad, before the stall count and the count of iterations, the whole `.ci/run` took 875 s on two cores and the width table's cases 801 s of processor time. The same cases measured 728, 801 and 836 s on two cores in three runs, which shows how much the machine's speed varies from run to run.

At commit f64407e, before the synthesis was made faster, the whole `.ci/run` took 2534 s on two cores and the width table's cases 3000 s of processor time.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 12 and 10 minutes for them on two cores.
