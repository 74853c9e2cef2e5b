PYTHON ?= python3
# the python that carries the klayout module
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all function tables layout layout-plot test clean mismatch crossings sweeps plots

all: function

# main job: the closed buffer at the typical corner
function: layout
	signoff sim signoff/cenra.toml function --corner tt

tables:
	$(PYTHON) sizing/tables.py

# the drawn core and its kit-only schematic, under build/layout
layout:
	$(PYTHON) layout/cenra_ota.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# what CI runs
test: layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

# records too long for CI, written to doc/ with the date of the run
mismatch: layout
	$(PYTHON) records/tabulate.py mismatch

crossings: layout
	$(PYTHON) records/tabulate.py crossings

sweeps: layout
	$(PYTHON) records/sweeps.py

# the datasheet's curves, from bench runs at tt and power at every corner
plots: layout
	$(PYTHON) records/plots.py
