# ------------------------------------------------------------------
# Makefile   set-up, characterisation run and tests
# ------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= $(shell nproc)
CONFIG  ?= pesad.toml
PINS    := constraints.txt

.PHONY: models test extract venv clean clean-venv samples

# environment, every package at its pinned version
$(BIN)/pesad: pyproject.toml $(PINS)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --constraint $(PINS) pip
	$(BIN)/python -m pip install --quiet --constraint $(PINS) --build-constraint $(PINS) -e ".[test]"
	touch $@

venv: $(BIN)/pesad

# extracted netlists of the written library
extract:
	signoff extract signoff/pesad.toml

# equivalence with the kit's Liberty, the default run, then the effort model and its gate
models: venv extract
	$(BIN)/pesad check --config $(CONFIG)
	OMP_NUM_THREADS=1 $(BIN)/pesad characterise --config $(CONFIG) -j $(JOBS)
	OMP_NUM_THREADS=1 $(BIN)/pesad effort --config $(CONFIG) -j $(JOBS) --pending signoff/pending

test: venv extract
	$(BIN)/python -m pytest -q

clean:
	rm -rf build

clean-venv:
	rm -rf $(VENV)

# committed Liberty samples, held to the fresh build by [[rebuilt]]
samples:
	mkdir -p models
	cp build/lib/*/pesad_*.lib models/
