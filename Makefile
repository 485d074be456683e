# ------------------------------------------------------------------------------
# Makefile  builds, tests and signs off topaz-match
# ------------------------------------------------------------------------------
SIGNOFF ?= signoff
CORNER  ?= tt

# The project's Python environment, built from the pinned requirements on first
# use. Every target that runs Python depends on it, and its bin folder leads
# PATH, so that the benches' post scripts and commands that signoff starts as
# python3 run in it too.
VENV    := build/venv
PYTHON  ?= $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlists cases layout loads wire-loads test signoff array sleep powerup mismatch slice sequencer model crossings plots clean

all: netlists cases cosim layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# generated sources
netlists: venv
	$(PYTHON) tools/make_netlists.py
	$(PYTHON) tools/make_mismatch_bench.py
	$(PYTHON) tools/make_core_bench.py

cases: venv
	$(PYTHON) tools/make_array_case.py
	$(PYTHON) tools/make_sleep_case.py
	$(PYTHON) tools/make_powerup_case.py

include rtl/Makefile.inc

# drawn sensing core, its picture and the loads it gives the other words
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/sense_core.py
	$(PYTHON_EXE) layout/plot_core.py

loads: layout venv
	$(SIGNOFF) extract signoff/sense_core.toml sense_core
	$(PYTHON) tools/extracted_loads.py --check

wire-loads: layout venv
	$(SIGNOFF) extract signoff/sense_core.toml sense_core
	$(PYTHON) tools/extracted_loads.py

# tests
test: all loads
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run_logic.sh

# sign-off
signoff: all
	$(SIGNOFF) run signoff/topaz.toml

array sleep powerup mismatch slice sequencer model: all
	$(SIGNOFF) sim signoff/topaz.toml $@ --corner $(CORNER)

# datasheet plots from a sign-off run's folder
RUN ?= build/signoff/topaz
plots: venv
	$(PYTHON) doc/plots.py $(RUN)

# corner crossings, run by hand outside CI
JOBS ?= 2
crossings: netlists venv
	$(PYTHON) tools/crossings.py -j $(JOBS)

clean:
	rm -rf build spec
