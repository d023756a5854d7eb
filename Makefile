PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
VIEWS ?= gds,mag,lef
VIEW_CELLS ?=
CMAKE_DIR = build/cmake
CELLS = $(shell $(CMAKE_DIR)/emgen --list)
CONFIG = signoff/emcasc.toml
MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
LOGIC_CELLS = $(basename $(notdir $(shell grep -l -E '^kind = "(combinational|tie|flop)"' cells/*.toml)))

.PHONY: all build views lib copy-views cycle related-load unit block xor outline signoff cmp-liberty check pending clean

all:
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory lib
	$(MAKE) --no-print-directory block

# BUILD
$(CMAKE_DIR)/CMakeCache.txt:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release

build: $(CMAKE_DIR)/CMakeCache.txt
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# VIEWS
# VIEW_CELLS names the cells to write, all of them when empty.
views: $(CMAKE_DIR)/CMakeCache.txt
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target emgen
	$(CMAKE_DIR)/emgen --out build --views $(VIEWS) $(foreach cell,$(VIEW_CELLS),--cell $(cell))

# CHARACTERISATION
# emchar simulates the netlists that signoff extracts, so that both see the same parasitics.
lib: $(CMAKE_DIR)/CMakeCache.txt
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target emchar
	signoff extract $(CONFIG) -j $(JOBS) --out build/extract $(LOGIC_CELLS) > build/extract.log 2>&1 \
	  || { cat build/extract.log; echo "signoff extract failed"; exit 1; }
	$(CMAKE_DIR)/emchar --cards cells --corners signoff/emcasc.limits.toml --netlists build/extracted \
	  --lef build/lef --models $(MODELS) --out build --jobs $(JOBS)

# The committed views are copies of the last `make lib`; signoff's rebuilt check compares them.
copy-views:
	mkdir -p lib verilog doc/datasheets
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/*.md doc/datasheets/

# A separate deck drives em_inv_1 through whole periods and checks its Liberty and datasheet figures.
cycle:
	$(PYTHON) tests/checks/cycle_check.py tt
	$(PYTHON) tests/checks/cycle_check.py ss

# OpenSTA's delay for X of em_dcvs_xor2_1 against XN's load, beside the table and a fresh
# ngspice run of the extracted cell.
related-load:
	$(PYTHON) tests/checks/related_load_check.py --liberty build/lib/emcasc__tt.lib \
	  --netlist build/extracted/em_dcvs_xor2_1.spice --models $(MODELS) --corner tt \
	  --pending signoff/pending --out build/related_load

# BLOCK
block:
	@PYTHON=$(PYTHON) block/build.sh

# TESTS
unit: build
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)

# Magic writes its own GDS of each .mag, and every layer and label must equal ours.
xor:
	@rm -rf build/xor
	@mkdir -p build/xor
	@EMCASC_MAG=build/mag EMCASC_OUT=build/xor EMCASC_CELLS="$(CELLS)" \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tests/checks/mag_to_gds.tcl < /dev/null > build/xor/magic.log 2>&1 \
	  || { cat build/xor/magic.log; echo "XOR test stopped: Magic did not write every cell"; exit 1; }
	@$(PYTHON) tests/checks/xor_gds.py build/gds build/xor $(CELLS)

# Stands in for signoff's size rows, which measure the bounding box of every layer.
outline:
	$(PYTHON) tests/checks/outline_check.py signoff/emcasc.limits.toml build/gds $(CELLS) --pending signoff/pending

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

# Each kit comparison at tt against our Liberty and the kit's, read from the bench's printed
# figures in the last signoff run.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CMP_RUNS = build/signoff/emcasc/spec
cmp-liberty:
	$(PYTHON) tests/checks/cmp_liberty_check.py --ours build/lib/emcasc__tt.lib --kit $(KIT_LIB) \
	  cmp_inv_1=em_inv_1,sky130_fd_sc_hd__inv_1,$(CMP_RUNS)/cmp_inv_1/tt/command.log \
	  cmp_xor2=em_dcvs_xor2_1,sky130_fd_sc_hd__xor2_1,$(CMP_RUNS)/cmp_xor2/tt/command.log \
	  cmp_mux2=em_dcvs_mux2_1,sky130_fd_sc_hd__mux2_1,$(CMP_RUNS)/cmp_mux2/tt/command.log

pending:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

check:
	@rm -f build/stages.txt; status=0; \
	for stage in build unit views lib cycle related-load block xor outline signoff cmp-liberty; do \
	  scripts/stage $$stage $(MAKE) --no-print-directory $$stage || { status=1; break; }; \
	done; \
	echo; echo "STAGE WALL TIMES"; cat build/stages.txt; echo; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
