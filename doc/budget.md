# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the library's synthesis, the width table and the sign-off of its cases on a clean clone at commit e225efb under `taskset -c 0,1`, one step after the other, while another job ran on the other six cores. The library held epsom_hd__cvslnand2_1, epsom_hd__icg_1 and epsom_hd__latp_1. The width table held the kit's 32 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 38 of them that synthesise.

| step | command | time on 2 cores |
|---|---|---|
| synthesis of the library | `make all` | 609 s |
| width table | `make width` | 1785 s |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef` | 20 s (drc 8 s, lvs 15 s, abutment 19 s, lef 1 s as signoff reported them) |

The width table's row in the budget is 10 minutes with its sign-off, and it takes 30 minutes. A width run at the same commit on the other six cores took 3664 s of processor time. Three kit circuits that route at no width, sdlclkp_1, dlrtp_1 and dlclkp_1, spend the whole count of 40 routing runs and took about 1800 s of it. The kit's other latch and clock-gate circuits took 1467 s, most of it in placements with split columns that do not route, first at their own width and then widened by a site with their room moved. doc/width.md comes from a later run at commit c729558 on eight cores, after room at the first column was made to move the strips' left ends too. It gives the same widths and 3971 s of processor time, which counts the eight workers' contention for the cores.

The whole `.ci/run` was last timed on two cores at commit 7483d8a, where `make check` took 2069 s. It was not timed on two cores again. Adding the steps above to that run's unit tests (132 s), sizing benches and `signoff run` gives 45 to 50 minutes, which we have not measured.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 12 and 10 minutes for them on two cores.
