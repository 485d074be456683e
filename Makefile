# ------------------------------------------------------------------------------
# Makefile  builds, tests and signs off topaz-match
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: all netlists cases test signoff array sleep mismatch clean

all: netlists cases cosim

# generated sources
netlists:
	$(PYTHON) tools/make_netlists.py
	$(PYTHON) tools/make_mismatch_bench.py

cases:
	$(PYTHON) tools/make_array_case.py
	$(PYTHON) tools/make_sleep_case.py

include rtl/Makefile.inc

# tests
test: all
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run_logic.sh

# sign-off
signoff: all
	$(SIGNOFF) run signoff/topaz.toml

array sleep mismatch: all
	$(SIGNOFF) sim signoff/topaz.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec
