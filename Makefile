# ----------------------------------------------------------------------------
# Makefile   safesize build, views and tests
# ----------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
BIN      := $(VENV)/bin
SIGNOFF  ?= signoff
CONFIG   := signoff/safesize.toml

# The package runs from src, so that a copy of the project runs its own code.
SAFESIZE := PYTHONPATH=src $(BIN)/python -m safesize

.PHONY: all setup cells pictures check check-time views test pytest signoff fault-proof clean

all: cells check

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-deps -r requirements.lock
	touch $@

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

cells: setup
	$(SAFESIZE) cells --gds build/gds --lef build/lef
	PYTHONPATH=src $(BIN)/python -m safesize.techlef --out build/lef/safesize_tech.lef

# A PNG of every cell GDS and of the routed block, drawn with the KLayout module
pictures: cells block
	PYTHONPATH=src $(BIN)/python -m safesize.pictures --gds build/gds --out build/pictures
	PYTHONPATH=src $(BIN)/python -m safesize.pictures --block build/block/final.gds --top safesize_block \
	    --scale 20 --out build/pictures

# The datasheet's pictures: lsup_scc_1 and the block from the pictures, small cells at 30 px/um
.PHONY: datasheet-pictures

datasheet-pictures: pictures
	cp build/pictures/lsup_scc_1.png doc/figures/lsup_scc_1.png
	cp build/pictures/safesize_block.png doc/figures/safesize_block.png
	PYTHONPATH=src $(BIN)/python -m safesize.pictures --gds build/gds --scale 30 --out doc/figures/cells

# Relaxed rules and two cuts on every cell and abutted pair
check: cells
	$(SAFESIZE) check --library build/gds --report build/check/report.txt

# The checker on one core, for its time budget
check-time: cells
	PYTHONPATH=src taskset -c 0 $(BIN)/python -m safesize check --library build/gds --report build/check/report.txt

views: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# Place and route on the committed views, double the pin vias, then write the
# final database, netlist and GDS. Any error or routing violation stops it.
BLOCK := build/block

.PHONY: block

block: cells
	rm -rf $(BLOCK) && mkdir -p $(BLOCK) && date +%s > $(BLOCK)/start
	BLOCK_TAPS="env PYTHONPATH=src $(BIN)/python -m safesize.block taps" \
	    openroad -no_init -exit block/flow.tcl > $(BLOCK)/flow.log 2>&1 || \
	    { grep -h -A3 "ERROR\|^block:\|^taps:" $(BLOCK)/flow.log >&2; echo "block: openroad failed, see $(BLOCK)/flow.log" >&2; exit 1; }
	grep "^block:\|^taps:" $(BLOCK)/flow.log
	PYTHONPATH=src $(BIN)/python -m safesize.block double $(BLOCK)/routed.def --out $(BLOCK)/doubled.def
	openroad -no_init -exit block/finish.tcl > $(BLOCK)/finish.log 2>&1 || \
	    { grep -h "ERROR\|^block:" $(BLOCK)/finish.log >&2; echo "block: finish failed, see $(BLOCK)/finish.log" >&2; exit 1; }
	PYTHONPATH=src $(BIN)/python -m safesize.block gds $(BLOCK)/final.def --out $(BLOCK)/final.gds
	PYTHONPATH=src $(BIN)/python -m safesize.block report $(BLOCK)/final.def block/safesize_block.v $(BLOCK)/final.v \
	    --out $(BLOCK)/report.txt
	echo "block: make block took $$(( $$(date +%s) - $$(cat $(BLOCK)/start) )) s"

# Relaxed rules and two cuts on the routed block, judged whole. Each finding
# must stand in signoff/pending with the checker's words, and each such row
# must still have its finding; an unreadable input fails outright.
.PHONY: block-check

block-check: block
	status=0; \
	$(SAFESIZE) check $(BLOCK)/final.gds --top safesize_block --report $(BLOCK)/check.txt || status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	PYTHONPATH=src $(BIN)/python -m safesize.block findings $(BLOCK)/check.txt signoff/pending

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest: setup
	$(BIN)/pytest -q

signoff: cells
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# signoff and the fault proof run after the checkers and the block, and the pending list comes last
test: pytest check block-check
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	PYTHONPATH=src $(BIN)/python -m safesize.compare --out build/compare/shifter_compare.csv || status=1; \
	$(MAKE) --no-print-directory fault-proof || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Each DFM fault in a copy of the project, judged by signoff and make check
fault-proof: setup
	$(SAFESIZE) fault-proof --signoff "$(SIGNOFF)" --venv $(abspath $(VENV))

# Bench figures against a second reading of the same runs, then the numbers
.PHONY: bench-proof

bench-proof: setup
	status=0; \
	$(BIN)/pytest -q tests/test_bench_proof.py || status=1; \
	echo "== build/bench-proof/numbers.txt"; cat build/bench-proof/numbers.txt; exit $$status

# Bisected figures against plain sweeps at tt, then the numbers
.PHONY: bisection-proof

bisection-proof: cells
	status=0; \
	$(BIN)/pytest -q tests/test_bisection_proof.py || status=1; \
	echo "== build/bisection-proof/numbers.txt"; cat build/bisection-proof/numbers.txt; exit $$status

# The shifters beside the kit's, from the run folders of the last signoff run
.PHONY: compare

compare: setup
	PYTHONPATH=src $(BIN)/python -m safesize.compare

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MODELS   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# DCVS form study: the lowest working VDDL of each form at tt and ss through the stated
# driver against its drawn area, the buffered form's waveforms, and the plot, on all cores
# but one unless DCVS_JOBS gives the count
DCVS_JOBS ?=

.PHONY: dcvs-forms

dcvs-forms: setup
	PYTHONPATH=src $(BIN)/python -m safesize.dcvs_forms map $(if $(DCVS_JOBS),--jobs $(DCVS_JOBS))
	PYTHONPATH=src $(BIN)/python -m safesize.dcvs_forms cause
	PYTHONPATH=src $(BIN)/python -m safesize.dcvs_forms plot

# Device choice of the support cells, both corners at once, one thread each
DEVICE_CORNERS := tt ss

.PHONY: device-choice

device-choice:
	for corner in $(DEVICE_CORNERS); do \
	    mkdir -p build/study/devices/$$corner && \
	    echo ".lib $(MODELS) $$corner" > build/study/devices/$$corner/corner.spice && \
	    ( cd build/study/devices/$$corner && \
	      ngspice -b ../../../../benches/support_devices.sp > bench.out 2>&1 ) & \
	done; wait
	$(PYTHON) benches/device_figures.py build/study/devices $(DEVICE_CORNERS)

# Device flavour study of both shifters: each role on every flavour of its polarity at tt and
# ss, one ngspice thread a run, on all cores but one unless FLAVOUR_JOBS gives the count
FLAVOUR_JOBS ?=

.PHONY: device-flavours

device-flavours: setup
	PYTHONPATH=src $(BIN)/python -m safesize.device_study $(if $(FLAVOUR_JOBS),--jobs $(FLAVOUR_JOBS))

# Readings of the SCC topology study, written from their generator
.PHONY: scc-readings

scc-readings:
	PYTHONPATH=src $(BIN)/python -m safesize.readings

# SCC topology study of lsup_scc_1 on all cores but one, one ngspice thread a run, and its
# plot. SCC_STEP starts it at a later step from the tables of the earlier ones.
SCC_STEP ?= all

.PHONY: scc-study scc-plot

scc-study:
	PYTHONPATH=src $(BIN)/python -m safesize.study $(SCC_STEP)

scc-plot:
	PYTHONPATH=src $(BIN)/python -m safesize.study plot

# What the layout of lsup_scc_1 adds: scc1 and scc1_paper on the schematic and on the extracted
# netlist at tt and ss, and the capacitance of node R simulated against a hand sum, on the
# extracted netlist and on the schematic.
.PHONY: scc-layout

scc-layout: cells
	$(SIGNOFF) extract $(CONFIG) lsup_scc_1
	status=0; \
	PYTHONPATH=src $(BIN)/python -m safesize.layout_cost || status=1; \
	PYTHONPATH=src $(BIN)/python -m safesize.layout_cost node --netlist cells/lsup_scc_1.cdl \
	    --node-table doc/scc_node_r_schematic.csv || status=1; \
	exit $$status

# Test size vectors of the lsup_scc_1 generator, and two of them through signoff drc and lvs
.PHONY: scc-vectors scc-vectors-lvs

scc-vectors: setup
	PYTHONPATH=src $(BIN)/python -m safesize.vectors write

scc-vectors-lvs: cells
	PYTHONPATH=src $(BIN)/python -m safesize.vectors lvs --signoff "$(SIGNOFF)"

# Two forms of the lsup_dcvs_1 generator, each with its schematic written from the topology,
# through signoff drc and lvs
.PHONY: dcvs-forms-lvs

dcvs-forms-lvs: cells
	PYTHONPATH=src $(BIN)/python -m safesize.dcvs_layouts --signoff "$(SIGNOFF)"

clean:
	rm -rf build
