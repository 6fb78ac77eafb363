# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We timed each step of `make check` separately on a clean clone with an empty HOME and the shared lock beside it, every command under `taskset -c 0,1`, on 2026-12-20. The library held one cell, epsom_hd__cvslnand2_1.

| step | command | time on 2 cores |
|---|---|---|
| installs | `python3 -m pip install -r requirements.txt` (packages already installed) | 3 s |
| unit tests | `make test` (242 tests, one synthesis of the CVSL NAND2, two ngspice runs) | 27 s |
| synthesis and LEF | `make all` | 3 s |
| sizing benches | `make sizing` (two ngspice runs, one per corner) | 9 s |
| sign-off | `make signoff` (`signoff run` whole, with the merged-diffusion fault) | 22 s |
| total | | 64 s |

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 16 and 10 minutes for them on two cores.
