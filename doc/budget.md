# CI time budget

CI must finish `.ci/run` within 60 minutes on two cores. We keep here the time each step took when measured, and the run that measured it. The architecture's estimates stand for the steps that do not exist yet.

## Measured

We timed each step of `make check` separately on a clean clone with an empty HOME, every command under `taskset -c 0,1`, on 2026-12-20. The library held one cell, epsom_hd__cvslnand2_1, and tests/cases/gates held ten synthesis cases. The same clone's whole `.ci/run` under `taskset -c 0,1`, at the commit before the AOI22, NAND3 and XOR2 cases were added, took 100 s.

| step | command | time on 2 cores |
|---|---|---|
| installs | `python3 -m pip install -r requirements.txt` (packages already installed) | 3 s |
| unit tests | `make test` (289 tests, about ten syntheses, two ngspice runs) | 33 s |
| synthesis and LEF | `make all` | 10 s |
| sizing benches | `make sizing` (two ngspice runs, one per corner) | 11 s |
| synthesis cases | `make gates` (ten cases; the two that do not route take 11 s and 31 s of it) | 65 s |
| sign-off of the cases | `signoff run signoff/gates.toml --only drc,lvs` (seven cells) | 12 s |
| sign-off | `make signoff` (`signoff run` whole, with the merged-diffusion fault) | 19 s |
| total | | 153 s |

Processor time of each case's synthesis, from the same `make gates`:

| case | devices | sites | processor time |
|---|---|---|---|
| nand2, nor2 | 4 | 3 | 0.1 s |
| nand3 | 6 | 5 | 0.2 s |
| aoi21, oai21 | 6 | 5 | 1.1 s, 0.9 s |
| aoi22 | 8 | 6 | 2.1 s |
| latch | 16 | 12 | 18.2 s |
| tgmux2 | 6 | does not route | 10.7 s |
| xor2 | 12 | does not route | 30.9 s |

## Not yet measured

Extraction, characterisation and the routed block do not exist yet. The architecture estimates 1, 16 and 10 minutes for them on two cores.
