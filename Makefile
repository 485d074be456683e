# ------------------------------------------------------------------------------
# Makefile  builds, tests and signs off topaz-match
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: all netlists cases layout loads wire-loads test signoff array sleep mismatch slice sequencer model crossings plots clean

all: netlists cases cosim layout

# generated sources
netlists:
	$(PYTHON) tools/make_netlists.py
	$(PYTHON) tools/make_mismatch_bench.py
	$(PYTHON) tools/make_core_bench.py

cases:
	$(PYTHON) tools/make_array_case.py
	$(PYTHON) tools/make_sleep_case.py

include rtl/Makefile.inc

# drawn sensing core, its picture and the loads it gives the other words
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/sense_core.py
	$(PYTHON_EXE) layout/plot_core.py

loads: layout
	$(SIGNOFF) extract signoff/sense_core.toml sense_core
	$(PYTHON) tools/extracted_loads.py --check

wire-loads: layout
	$(SIGNOFF) extract signoff/sense_core.toml sense_core
	$(PYTHON) tools/extracted_loads.py

# tests
test: all loads
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run_logic.sh

# sign-off
signoff: all
	$(SIGNOFF) run signoff/topaz.toml

array sleep mismatch slice sequencer model: all
	$(SIGNOFF) sim signoff/topaz.toml $@ --corner $(CORNER)

# datasheet plots from a sign-off run's folder
RUN ?= build/signoff/topaz
plots:
	$(PYTHON) doc/plots.py $(RUN)

# corner crossings, run by hand outside CI
JOBS ?= 2
crossings: netlists
	$(PYTHON) tools/crossings.py -j $(JOBS)

clean:
	rm -rf build spec
