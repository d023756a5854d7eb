# Emcasc

Emcasc is a small, fast standard-cell library for the SkyWater SKY130 process, built around one
dual-edge flip-flop with DCVS gates for a dual-rail datapath, on its own 2.38 um row (the em7t
site). Every layout is drawn by our C++17 generator, emgen, and every view is rebuilt from source
and judged by `signoff`.

The cells drawn so far are em_inv_1 and em_tap_1. doc/template.rst gives the row, and
signoff/pending lists every cell, figure and check that is not met yet.

## Commands

| Command | What it does |
|---|---|
| `make` | builds emgen and writes every cell's GDS, Magic .mag and LEF into build/ |
| `make check` | builds and runs the unit tests, writes the views, runs the XOR test and the outline check, runs `signoff run signoff/emcasc.toml`, then prints the wall time of each stage and signoff/pending |

`make check` is the test command. CI runs it through .ci/run on a fresh clone with an empty HOME.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs. It judges DRC, LVS,
extraction, LEF, abutment, originality, the routed block, the models and the specification in
signoff/emcasc.limits.toml, which is the locked specification and is never edited here. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
signoff/pending, and no release is cut while that list holds a row.

Every cell with devices is extracted with wire resistance (parasitics = "rc" in
signoff/emcasc.toml), so the netlist that later checks and benches simulate carries it. em_tap_1
keeps "c", because Magic's resistance extraction can fail on a cell with no MOS.

## Tools and packages

The machine must provide these, on PATH or where named:

| Tool | Use |
|---|---|
| signoff | sign-off |
| magic, netgen | the XOR test, and signoff's DRC, extraction and LVS |
| klayout, with the Python module in `$PYTHON_EXE` | the XOR test and the outline check |
| ngspice | signoff's simulations, later the characteriser |
| openroad | the block flow |
| sky130A under `$PDK_ROOT` | the process kit |

The build uses these Debian packages, which .ci/run installs when they are missing:
build-essential, cmake, libboost-dev (Boost.Polygon) and libboost-test-dev (Boost.Test for the
unit tests). The plan names no other package. The EDA tools above are the machine's own builds
and are not installed from Debian: Debian 13 serves ngspice 44.2 where the plan names ngspice 45,
serves no magic package, and its netgen-lvs (1.5.133) is older than the machine's 1.5.321.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/geom | the geometry core: layer and rule tables, the cell object, GDS, Magic and LEF writers |
| src/cells | the row template and one generator file for each cell family |
| src/tools | emgen |
| cells | hand-written CDL schematics |
| lef | committed LEF, written by emgen |
| signoff | emcasc.toml, the locked emcasc.limits.toml, pending |
| benches/review | schematic study decks for the second review of the plan |
| tests | unit tests, the XOR test, the outline check, fault patches |
| doc | template.rst, plan_amendments.rst, design_review.rst |
