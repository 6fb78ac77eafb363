# epsom_hd

epsom_hd is a small SKY130 library of clocking and single-event-hardened standard cells on the sky130_fd_sc_hd row template. Its cells abut the kit's cells and use the kit's tap cells. OpenROAD's pin access in the sky130hd platform finds no access point on Y and Y_N of epsom_hd__cvslnand2_1, on A2_N, B2, Y1, Y2 and Y2_N of epsom_hd__dilnand2_1 and on CLK and GATE of epsom_hd__icg_1, so of the drawn cells only epsom_hd__latp_1 can be routed in a block yet.

The cells are drawn by our own synthesiser, the Python package `epsom`. It takes a transistor netlist and a generator file and writes a DRC- and LVS-clean layout of least width, a JSON report and a LEF abstract.

| cell | function | state |
|---|---|---|
| epsom_hd__cvslnand2_1 | CVSL NAND2, one differential pair in and out | drawn |
| epsom_hd__dilnand2_1 | DIL NAND2, two redundant differential pairs in and out with interlocked pull-ups | drawn |
| epsom_hd__latp_1 | D latch, transparent while GATE is high | drawn |
| epsom_hd__icg_1 | clock gate, GCLK = CLK and GATE latched while CLK is low | drawn |
| epsom_hd__dicep_1 | D latch on a DICE core, transparent while GATE is high | schematic and sizing bench; the specification's 20-device form with its separation pairs routes at 29 sites as a case of the width table (doc/width.md), but is not the library's cell yet |

## Setting up

Two commands do all the work on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds the library: synthesis of every cell into build/gds/, its LEF into build/lef/, and the area report build/area.md |
| `make check` | runs the unit tests, the schematic sizing benches, the width table's cases with signoff's drc, lvs, abutment and lef on them (signoff/gates.toml), and `signoff run signoff/epsom.toml` on what `make` built |

`.ci/run` installs the Python packages of requirements.txt and then runs `make check`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; its checks are not ours to write or change |
| Python 3.11 with klayout, networkx, numpy, numba and pytest | the synthesiser and its tests (requirements.txt); numba compiles the router's path search on first use and keeps it under epsom/__pycache__ |
| ngspice 45 | sizing benches, with the kit's libs.tech/combined models |
| Magic, Netgen, KLayout | called by `signoff` for DRC, extraction and LVS |
| the sky130A kit under $PDK_ROOT | rules, models and the cells we compare with |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending with its reason; no release is cut while that file holds a row.

Where a named tool was replaced by the nearest one served:

- The kit's KLayout PCell library does not load here, so `epsom.pcells` registers our own PCell library, EPSOM.
- $PYTHON_EXE has klayout but none of our other packages, so we run everything with `python3` and install klayout from PyPI at the version pinned in requirements.txt.
- The flow's `make lvs` fails as installed, so `signoff` checks layouts with Magic and Netgen.

## Working on one part

| target | what it does |
|---|---|
| `make cell CELL=NAME` | synthesises one cell into build/gds/NAME.gds with its report, and writes build/lef/NAME.lef |
| `make cells`, `make lef` | all cells, all LEF abstracts |
| `make area` | writes build/area.md, each cell's width beside its kit counterpart, from the built LEF |
| `make views` | copies the built LEF files into lef/ and the area report to doc/area.md, where they are committed |
| `make sizing` | the schematic sizing benches of every cell at both corners, the DICE latch's too |
| `make width` | synthesises the kit's own circuits (read from $PDK_ROOT at run time) and the cases of tests/cases/gates into build/width/, writes doc/width.md and prints each width against its compaction and the kit's; a miss not on signoff/pending fails |
| `make signoff-gates` | `signoff run signoff/gates.toml --only drc,lvs,abutment,lef` on the cases, logged to build/signoff-gates.log |
| `make test` | the unit tests |
| `make signoff` | `signoff run signoff/epsom.toml` on the built library, logged to build/signoff.log |

The synthesiser and the separation check can also be called directly:

    python3 -m epsom synth cells/NAME.cdl --cell NAME --out build/gds
    python3 -m epsom lef build/gds/NAME.gds --cell NAME --netlist cells/NAME.cdl --out build/lef/NAME.lef
    python3 -m epsom.separation build/gds/NAME.gds --cell NAME --schematic cells/NAME.cdl \
        --pair X1,X3 --pair X2,X4 --min-um 1.5 --figure NAME_min_um

## Repository

| folder | contents |
|---|---|
| epsom/ | the synthesiser, its PCells, the LEF writer, the separation check and the sizing bench runner |
| rules/ | sky130_hd.toml, the one table of template numbers and layout rules |
| cells/ | hand-written schematics (NAME.cdl), generator files (NAME.toml) and sizing benches (sizing/) |
| lef/ | LEF abstracts, generated and committed |
| signoff/ | epsom.toml, the specification's epsom.limits.toml, gates.toml for the width table's cases, and pending |
| doc/ | design notes, the review table and the generated width and area reports |
| tests/ | unit tests, our own synthesis cases (cases/gates/), fixtures and the planted faults (faults/) |

GDS, extraction output, waveforms and logs stay in build/, which git ignores.
