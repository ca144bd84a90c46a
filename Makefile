# Ixla flow.  `make` = set up + main job; `make test` = test suite.  `make -n <target>` explains.
PYTHON  ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PY      := $(VENV)/bin/python
IXLA    := $(VENV)/bin/ixla
STAMP   := $(VENV)/.installed
BUILD   := build
export PDK ?= ihp-sg13g2

.PHONY: all venv test test-long clean
# the main job: characterise and size, generate the arrays and the LNA with every view, simulate
# it at every corner, sign it off (DRC, LVS, RC extraction, post-layout benches, filled tile),
# write the datasheet, then hold everything against the specification table (exit 1 on a FAIL)
all: venv char arrays sim-lna sim-lna-iref lna-signoff lna-area lna-views datasheet check

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

test: venv
	$(PY) -m pytest -q -m "not slow" --durations=25 tests

test-long: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)

include $(sort $(wildcard mk/*.mk))
