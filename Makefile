# Ixla flow.  `make` = set up + main job; `make test` = test suite.  `make -n <target>` explains.
PYTHON  ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PY      := $(VENV)/bin/python
IXLA    := $(VENV)/bin/ixla
STAMP   := $(VENV)/.installed
BUILD   := build
export PDK ?= ihp-sg13g2

.PHONY: all venv test test-long clean
all: venv char

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

test: venv
	$(PY) -m pytest -q -m "not slow" tests

test-long: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)

include $(sort $(wildcard mk/*.mk))
