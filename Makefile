# ------------------------------------------------------------------
# Makefile   set-up, characterisation run and tests
# ------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= $(shell nproc)
CONFIG  ?= pesad.toml
PINS    := constraints.txt

.PHONY: models test extract venv clean clean-venv samples kit-study fault-report

# environment, every package at its pinned version
$(BIN)/pesad: pyproject.toml $(PINS)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --constraint $(PINS) pip
	$(BIN)/python -m pip install --quiet --constraint $(PINS) --build-constraint $(PINS) -e ".[test]"
	touch $@

venv: $(BIN)/pesad

# family sizes of the steps sweep outside the written library (architecture, section 12)
FAMILY  := $(addprefix sky130_fd_sc_hd__,a21oi_2 a21oi_4 o2bb2ai_1 o2bb2ai_4 mux2i_1 mux2i_2 \
             fa_2 fa_4 xnor2_2 xnor2_4 buf_1 buf_2 buf_4 buf_6 buf_12 buf_16 inv_2 inv_4 inv_6 \
             inv_8 inv_12 inv_16)

# extracted netlists of the written library and of the family sizes
extract:
	signoff extract signoff/pesad.toml
	signoff extract signoff/pesad.toml $(FAMILY)

# equivalence with the kit's Liberty, the default run, the effort model and its gate, then
# the drive-strength steps at the reference corner and the two mission corners
models: venv extract
	$(BIN)/pesad check --config $(CONFIG)
	OMP_NUM_THREADS=1 $(BIN)/pesad characterise --config $(CONFIG) -j $(JOBS)
	OMP_NUM_THREADS=1 $(BIN)/pesad effort --config $(CONFIG) -j $(JOBS) --pending signoff/pending
	OMP_NUM_THREADS=1 $(BIN)/pesad steps --config $(CONFIG) -j $(JOBS) --corner tt_025C_1v80 \
	    --corner ss_125C_1v60 --corner ff_n55C_1v95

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

# kit corners outside CI: built with each model set, signed off against the kit's tables, and
# written up in reports/kit.md with the medians of CI's corners from the last run of
# signoff/pesad.toml (a signoff verdict of FAIL is the study's finding, so it does not stop
# the target; the report fails when a report it reads is missing)
kit-study: venv extract
	OMP_NUM_THREADS=1 $(BIN)/pesad characterise --config kit-study.toml -j $(JOBS)
	OMP_NUM_THREADS=1 $(BIN)/pesad characterise --config kit-study-ngspice.toml -j $(JOBS)
	-signoff run signoff/kit-study.toml --only reference,arcs
	-signoff run signoff/kit-study-ngspice.toml --only reference
	$(BIN)/pesad report kit --config $(CONFIG) --out reports/kit.md

# the doubled-length stack fault, built as signoff's [[fault]] entry builds it, in a copy of
# the project and its build under build/fault, and written up in reports/fault.md against
# the last run of signoff/pesad.toml
fault-report: venv
	rm -rf build/fault
	mkdir -p build/fault
	rsync -a --exclude /build --exclude /.git ./ build/fault/
	rsync -a --exclude /fault --exclude /runs --exclude '/kit-study*' --exclude /signoff build/ build/fault/build/
	cd build/fault && python3 tests/faults/double_stack_length.py
	$(BIN)/pesad report fault --config $(CONFIG) --out reports/fault.md \
	    --fault-tables build/fault/build/tables/tt_025C_1v80/sky130_fd_sc_hd__a21oi_1.json
