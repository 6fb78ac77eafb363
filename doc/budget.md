# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We ran the whole `.ci/run` on a clean clone at commit 6ea9bad, with an empty HOME and under `taskset -c 0,1`. It passed in 875 s. The library held epsom_hd__cvslnand2_1, epsom_hd__dilnand2_1, epsom_hd__icg_1 and epsom_hd__latp_1. The width table held the kit's 32 circuits and the nine cases of tests/cases/gates, and signoff/gates.toml the 38 of them that synthesise. The log has no time stamp for each step, so the steps below are the times that the tools report, and `make width` was timed again alone in the same clone once the run had ended.

| step | command | time on 2 cores |
|---|---|---|
| whole CI | `.ci/run` | 875 s |
| unit tests | `pytest -q tests` | 147 s, as pytest reported it |
| width table | `make width` after `make all` | 422 s when timed alone; its cases took 801 s of processor time in the CI run and 836 s in the run alone |
| sign-off of the width table's cases | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef` | drc 10 s, lvs 19 s, abutment 25 s, lef 2 s as signoff reported them |
| sign-off of the library | `signoff run signoff/epsom.toml` | faults 35 s, the other checks 10 s or less each as signoff reported them |

The width table and its sign-off take about 8 minutes, within their row of 10. The slowest case, the kit's dlclkp_1 circuit, which routes at no width, took 133 s of processor time in the CI run.

The same run at commit ed2f73f, the synthesis code unchanged, took 741 s for `make check`, and the width table's cases 728 s of processor time. That run failed signoff's rebuilt check on doc/area.md, whose text we had changed without making it again, and passed every other check. The width table, Synthesised width, comes from that run. The three measurements of the same cases on two cores (728, 801 and 836 s) show how much the machine's speed varies from run to run.

At commit f64407e, before the synthesis was made faster, the whole `.ci/run` took 2534 s on two cores and the width table's cases 3000 s of processor time.

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 12 and 10 minutes for them on two cores.
