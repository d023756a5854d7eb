# Emcasc

Emcasc is a small, fast standard-cell library for the SkyWater SKY130 process, built around one
dual-edge flip-flop with DCVS gates for a dual-rail datapath, on its own 2.38 um row (the em7t
site). Every layout is drawn by our C++17 generator, emgen, every timing and power view comes
from our characteriser, emchar, and every view is rebuilt from source and judged by `signoff`.

The cells drawn so far are em_inv_1, em_conb_1, em_tap_1, em_fill_1, em_fill_2, the DCVS
gates em_dcvs_xor2_1 and em_dcvs_mux2_1, and the dual-edge flip-flop em_detff_1.
doc/template.rst gives the row and the cells, doc/dcvs.rst the DCVS gates, doc/detff.rst the
flip-flop, doc/comparison.rst how each cell compares with its nearest kit cell, and
signoff/pending lists every cell, figure and check that is not met yet.

## Commands

| Command | What it does |
|---|---|
| `make` | builds emgen and emchar, writes every cell's GDS, Magic .mag and LEF into build/, characterises the cells and routes the block |
| `make lib` | extracts the cells with logic through `signoff extract` and runs emchar, which writes build/lib, build/verilog and build/datasheets |
| `make copy-views` | copies those into lib/, verilog/ and doc/datasheets/, to be committed |
| `make cycle` | checks em_inv_1's Liberty and datasheet against a separate whole-period simulation at tt and ss |
| `make block` | places, routes and streams the block em_proof into build/block |
| `make related-load` | times X of em_dcvs_xor2_1 in OpenSTA with XN at 0.5 fF and at 60 fF, against the Liberty table and a fresh ngspice run of the extracted cell |
| `make cmp-liberty` | checks the kit comparisons of the last `signoff run` at tt against our Liberty and the kit's |
| `make check` | builds and runs the unit tests, writes the views, characterises, runs the cycle check and the related-load check, routes the block, runs the XOR test and the outline check, runs `signoff run signoff/emcasc.toml` and the comparisons' Liberty check, then prints the wall time of each stage and signoff/pending |

`make check` is the test command. CI runs it through .ci/run on a fresh clone with an empty HOME.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs. It judges DRC, LVS,
extraction, LEF, abutment, originality, the routed block, the models and the specification in
signoff/emcasc.limits.toml, which is the locked specification and is never edited here. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
signoff/pending, and no release is cut while that list holds a row.

Every cell with devices is extracted with wire resistance (parasitics = "rc" in
signoff/emcasc.toml), so the netlist that later checks and benches simulate carries it. em_tap_1,
em_fill_1 and em_fill_2 keep "c", because Magic's resistance extraction can fail on a cell with
no MOS. These three have no logic, so benches/supply.py stands in for the logic and arcs checks.
It prints the current drawn from VPWR and VPB with every supply at its rail, and for em_tap_1
whether Magic's extraction puts the n-well on VPWR and the substrate on VGND. Their rows in
signoff/emcasc.toml bound the current at 1 pA and require both ties.

benches/cmp.py compares a cell with its nearest kit cell (cmp_inv_1, cmp_xor2 and cmp_mux2). It
extracts the kit cell with `signoff extract` into its run folder, drives both cells with the
same input steps in one ngspice run per corner, and prints the delay and energy ratios that the
specification judges, with the absolute figures and the leakage in every input state.
doc/comparison.rst defines each figure and gives the results.

## Characterisation

emchar reads a TOML card for each cell in cells/ and the corners of
signoff/emcasc.limits.toml. For each cell with logic and each corner it writes one ngspice deck
(two for a flip-flop, one for each clock edge, and two for a DCVS cell, one for each output)
that loads the kit's models once and runs every leakage state, arc, table point and setup and
hold search from a `.control` loop, and it runs
the decks in parallel, one ngspice thread each, in build/char/CORNER/CELL. A failed measure, an ngspice error, a deck that stops or a number that
does not parse ends the run with the cell, corner and measure named, and no Liberty is written.
doc/characterisation.rst gives the measures, the limits, the second simulation and the CI
budget. The committed lib/, verilog/ and doc/datasheets/ must equal what `make lib` writes,
which signoff's rebuilt check holds them to.

## Block

`make block` places and routes em_proof (block/proof.v), a small structural design of em_inv_1,
em_conb_1, em_dcvs_xor2_1, em_dcvs_mux2_1 and two em_detff_1, with our own OpenROAD script
block/flow.tcl. It reads the sky130hd platform's technology LEF where it lies under `$FLOW_HOME`,
then lef/em7t.lef and the cells' LEF from build/lef. Five em7t rows of 52 sites get em_tap_1 at both ends and every 14 um along each
pair of rows that shares an n-well, met1 rails under met4 straps, placed cells and em_fill_2
and em_fill_1 in the gaps, and are routed on met1 to met4. block/stream.py then
writes the GDS from the DEF with KLayout, taking each cell's layout from build/gds. The target
prints the wall time of place, route and stream, and `make check` runs it after the views.

The run builds in build/block.partial, which is renamed build/block only when every step has
passed, so signoff's routed check never reads a stale block. A step fails, and names itself,
when placement is not legal, a row holds fewer than two taps, either filler is missing, detailed
routing leaves a violation, KLayout warns while reading the DEF (a macro or via missing from the
LEF), an instance's outline is not where the DEF places it, or a placed cell has no layout in
build/gds. OpenROAD runs on one thread with routing seed 1, so a rerun writes the same DEF and
GDS.

| File in build/block | Contents |
|---|---|
| em_proof.odb, em_proof.def | the routed block, read by signoff's routed check |
| em_proof.gds | the streamed layout |
| logs/ | place.log, route.log and stream.log |

## Tools and packages

The machine must provide these, on PATH or where named:

| Tool | Use |
|---|---|
| signoff | sign-off |
| magic, netgen | the XOR test, and signoff's DRC, extraction and LVS |
| klayout, with the Python module in `$PYTHON_EXE` | the XOR test, the outline check and the block's GDS |
| ngspice | emchar, the cycle check, signoff's simulations, the supply bench and the comparison benches |
| openroad | the block flow |
| sta (OpenSTA) | the related-load check |
| python3 | the supply and comparison benches, the cycle check, the related-load check and the comparisons' Liberty check |
| sky130A under `$PDK_ROOT` | the process kit |
| the sky130hd platform under `$FLOW_HOME` | the technology LEF and layer map of the block flow |

The build uses these Debian packages, which .ci/run installs when they are missing:
build-essential, cmake, libboost-dev (Boost.Polygon), libboost-test-dev (Boost.Test for the
unit tests) and libtomlplusplus-dev (toml++, which reads the cell cards and the corners). The EDA tools above are the machine's own builds
and are not installed from Debian: Debian 13 serves ngspice 44.2 where the plan names ngspice 45,
serves no magic package, and its netgen-lvs (1.5.133) is older than the machine's 1.5.321.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/geom | the geometry core: layer and rule tables, the cell object, GDS, Magic and LEF writers |
| src/cells | the row template and one generator file for each cell family |
| src/char | emchar's engine: cards, decks, measures, Liberty, Verilog and datasheet writers |
| src/tools | emgen and emchar |
| cells | hand-written CDL schematics and one TOML card for each cell |
| block | the block's structural Verilog, OpenROAD script, stream script and build script |
| lef | committed LEF, written by emgen |
| lib, verilog, doc/datasheets | committed Liberty, Verilog models and datasheets, written by emchar |
| signoff | emcasc.toml, the locked emcasc.limits.toml, pending |
| benches | the supply bench of the cells with no logic, and the kit comparison bench |
| benches/review | study decks of the plan's reviews, of em_conb_1's start, of the DCVS gates' sizing and of leakage and pfet sizes |
| tests | unit tests, the XOR test, the outline check, the cycle check, the related-load check, the comparisons' Liberty check, fault patches |
| tests/cases | inputs we wrote for the tests, such as the cycle check's deck and the comparison bench's ideal cells |
| doc | template.rst, dcvs.rst, comparison.rst, characterisation.rst, plan_amendments.rst, design_review.rst |
