# cowrtc_trimosc build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all setup run test unit layout layout-png plots rules logic-netlist logic-netlist-update flow signoff crossings mismatch-trim pending clean

all: test

# install the Python test runner where it is missing
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q klayout
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# simulate the oscillator at typical, trim it, and print each step and the final code and frequency
run: setup layout
	bash scripts/run_trim.sh

unit: setup
	$(PYTHON) -m pytest -q tests

# draw the core with the kit's PCells; the interpreter must have the klayout module
layout: setup
	$(PYTHON_EXE) layout/trimosc_core.py

# plot the drawn core for the docs
layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

# draw the datasheet's curves from a signoff run of signoff/trimosc.toml and the model
RUN ?= build/signoff/trimosc
plots: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --out doc

# check LU.b and the wide-metal spacing on the drawn core
rules: setup layout
	$(PYTHON) layout/check_rules.py build/gds/trimosc_core.gds trimosc_core

# synthesise the trim logic and write it as SPICE of the kit's cells; signoff compares the committed copy
logic-netlist:
	$(PYTHON) flow/logic_spice.py --out build/logic/trimosc_trim.spice

logic-netlist-update: logic-netlist
	cp build/logic/trimosc_trim.spice spice/trimosc_trim.spice

# place and route the trim logic with the stock flow, into build/flow
flow:
	bash flow/run.sh

signoff: setup layout logic-netlist
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit rules signoff

# run the block benches once at the corner crossings, outside CI (about 25 CPU-minutes)
crossings: setup layout
	bash crossings/run.sh

# run the trim search on 16 fixed-seed mismatch samples at typical, outside CI
mismatch-trim: setup
	signoff sim signoff/trimosc.toml trim --corner tt --samples 16 --seed 1 -j 3 --out build/mismatch-trim

pending:
	@cat signoff/pending

clean:
	rm -rf build
