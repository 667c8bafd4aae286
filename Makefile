# cowrtc_trimosc build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all setup run test unit signoff pending clean layout layout-png

all: test

# install the Python test runner where it is missing
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# simulate the oscillator at typical, trim it and print the code and frequency
run: setup
	signoff sim signoff/trimosc.toml trim --corner tt

unit: setup
	$(PYTHON) -m pytest -q tests

# draw the core with the kit's PCells; the interpreter must have the klayout module
layout:
	$(PYTHON_EXE) layout/trimosc_core.py

# plot the drawn core for the docs
layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
