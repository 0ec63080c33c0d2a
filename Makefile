CONFIG := signoff/zebmar.toml
SIM := signoff sim $(CONFIG)
PYTHON := python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: setup netlists layout function test signoff pending clean \
	access cell_mc tm_level tm_mc tm_screen leakage energy sa_mc function_address tm_function model

# SET-UP
setup:
	@command -v signoff >/dev/null || { echo "signoff is not installed: it is the sign-off tool this project needs"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

netlists:
	$(PYTHON) cells/zm_array.py
	$(PYTHON) cells/zebmar.py
	$(PYTHON) benches/make_benches.py

# the GDS needs the klayout module, which $(PYTHON_EXE) has
layout:
	$(LAYOUT_PYTHON) layout/zm_array.py build/gds/zm_array.gds

# MAIN JOB AND TESTS
function: setup netlists layout
	$(SIM) function --corner tt

test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
access: netlists layout
	$(SIM) access --corner ss
leakage: netlists layout
	$(SIM) leakage --corner ff
energy function_address tm_function: netlists layout
	$(SIM) $@ --corner tt
cell_mc tm_level tm_mc tm_screen sa_mc model:
	$(SIM) $@ --corner tt

clean:
	rm -rf build spec
