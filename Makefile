# Amris build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup sim bench test pytest signoff units units-build layout rules crossings mismatch pins yield plots clean

all: test

# set up the Python environment
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# type out the unit arrays and the trim string
units: setup
	$(PYTHON) circuits/make_units.py
	$(PYTHON) circuits/make_rtrim.py

# the same netlists in build/, which signoff compares with the committed ones
units-build: setup
	$(PYTHON) circuits/make_units.py --out build/units
	$(PYTHON) circuits/make_rtrim.py --out build/units

# draw the core, then hold each unit group's centroid to the array's centre
layout: setup
	$(PYTHON) layout/amris_core.py
	$(PYTHON) layout/amris_core.py --check

# latch-up and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/amris_core.gds --cell amris_core

# dc bench at the typical corner
sim:
	@$(MAKE) --no-print-directory bench BENCH=dc CORNER=typical

# one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold,
# or make bench CONFIG=signoff/amris_trim.toml BENCH=trim for the trim variant
CONFIG ?= signoff/amris.toml
BENCH ?= dc
CORNER ?= typical
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, then the open items
signoff: setup units-build layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest rules signoff

# runs outside CI, each writing its table under runs/
crossings: setup
	$(PYTHON) benches/runs.py crossings

mismatch: setup
	$(PYTHON) benches/runs.py mismatch

# at most two runs at once, as the sweep holds two dozen shorted-bench runs
pins: setup
	JOBS=$${JOBS:-2} $(PYTHON) benches/runs.py pins

yield: setup
	$(PYTHON) model/yield_estimate.py

# datasheet plots in doc/, from their own bench runs under build/plots
plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
