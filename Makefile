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

.PHONY: all setup cells views test pytest signoff dcvs-sweep clean

all: cells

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

views: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest: setup
	$(BIN)/pytest -q

signoff: cells
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

dcvs-sweep:
	mkdir -p build/study
	cd build/study && ngspice -b ../../benches/dcvs_vddl_sweep.sp | tee dcvs_vddl_sweep.txt

clean:
	rm -rf build
