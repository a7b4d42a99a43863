# Amris build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup sim bench test pytest signoff units units-build layout rules logic flow crossings mismatch pins yield plots clean

# drawn core, which every simulation of the macro extracts
GDS := build/gds/amris_core.gds
LAYOUT_SOURCES := $(filter-out layout/rules.py layout/plot.py,$(wildcard layout/*.py))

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

# draw the core when it is missing or older than its scripts
$(GDS): $(LAYOUT_SOURCES) $(VENV)/.done
	$(PYTHON) layout/amris_core.py

# hold each unit group's centroid to the array's centre
layout: $(GDS)
	$(PYTHON) layout/amris_core.py --check

# latch-up and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py $(GDS) --cell amris_core

# dc bench at the typical corner
sim:
	@$(MAKE) --no-print-directory bench BENCH=dc CORNER=typical

# one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold,
# or make bench CONFIG=signoff/amris_trim.toml BENCH=trim for the trim variant
CONFIG ?= signoff/amris.toml
BENCH ?= dc
CORNER ?= typical
bench: setup $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

pytest: setup
	$(PYTHON) -m pytest -q tests

# trim register testbenches under Icarus, and the register through the stock flow
logic:
	python3 benches/logic.py build/logic

flow:
	bash flow/run.sh

# every configuration side by side, then their reports and the open items
# Each run does its fault reruns one at a time, so the runs overlap to share the cores.
signoff: setup units-build layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/logs/$$name.log build/logs/$$name.status; \
		echo "== signoff run $$config started, log in build/logs/$$name.log"; \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
		  echo "== signoff run $$config ended: $$(tail -n 1 build/logs/$$name.log)" ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest rules signoff

# runs outside CI, each writing its table under runs/
crossings: setup $(GDS)
	$(PYTHON) benches/runs.py crossings

mismatch: setup $(GDS)
	$(PYTHON) benches/runs.py mismatch

pins: setup $(GDS)
	$(PYTHON) benches/runs.py pins

yield: setup $(GDS)
	$(PYTHON) model/yield_estimate.py

# datasheet plots in doc/, from their own bench runs under build/plots
plots: setup $(GDS)
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
