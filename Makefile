# Ixla flow.  `make` = set up + main job; `make test` = test suite.  `make -n <target>` explains.
PYTHON  ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PY      := $(VENV)/bin/python
IXLA    := $(VENV)/bin/ixla
STAMP   := $(VENV)/.installed
BUILD   := build
# the Python side writes where make looks
export IXLA_BUILD = $(abspath $(BUILD))
# the shell may say sky130A: the kit here is ihp-sg13g2
export PDK := ihp-sg13g2
# the Python of the kit's run_drc.py / run_lvs.py: $PYTHON_EXE, else the one mk/needs.sh made
ifeq ($(PYTHON_EXE),)
export PYTHON_EXE := $(wildcard $(CURDIR)/.venv-kit/bin/python)
endif
# every recipe line runs through mk/timed.sh, which logs its target's wall and CPU seconds; the
# main job prints the table of its stages at its end (python -m ixla.make_times)
SHELL := $(CURDIR)/mk/timed.sh
.SHELLFLAGS = $@ -c
export IXLA_MAKE_TIMES := $(IXLA_BUILD)/make_times.log
MAKE_PID := $(shell echo $$PPID)
ifeq ($(MAKE_RESTARTS),)
$(shell mkdir -p $(BUILD) && echo "$(MAKE_PID) START $$(date +%s.%N)" >> $(IXLA_MAKE_TIMES))
endif

.PHONY: all venv test test-long clean needs
# the main job: characterise and size, generate the arrays and the LNA with every view, simulate
# it at every corner, sign it off (DRC, LVS, RC extraction, post-layout benches, filled tile),
# write the datasheet, then hold everything against the specification table (exit 1 on a FAIL)
all: venv char   ## the main job: generate, simulate, sign off every block, datasheets, check
all: arrays sim-lna sim-lna-iref lna-signoff lna-area lna-views
	@$(PY) -m ixla.make_times $(IXLA_MAKE_TIMES) $(MAKE_PID)

venv: $(STAMP)                            ## Python venv (.venv) with Ixla and what it imports
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

needs:                                    ## what make and make test use, one line each; installs what apt-get / pip can give
	bash mk/needs.sh

test: venv                                ## the test suite, short forms (CI)
	$(PY) -m pytest -q -m "not slow" --durations=25 tests

test-long: venv                           ## every test, long forms included
	$(PY) -m pytest -q tests

clean:                                    ## remove build/
	rm -rf $(BUILD)

# what each entry module reads (its imports, data files, benches, spec), derived by ixla.deps:
# DEPS_<module>; and the blocks' design values make needs (e.g. LNA_DESIGN_N)
PKG_FILES := $(shell find ixla -name '*.py' -o -name '*.yaml') $(wildcard benches/*.cir spec/*.yaml)
DEPS_MK   := $(BUILD)/deps.mk
$(DEPS_MK): $(PKG_FILES) | $(STAMP)
	$(PY) -m ixla.deps $@
ifeq ($(filter clean help,$(MAKECMDGOALS)),)
include $(DEPS_MK)
endif

.PHONY: help
help:                                     ## this list: every target with a one-line description
	@grep -hE '^[a-zA-Z0-9_. -]+:.*## ' Makefile mk/*.mk | sed -E 's/^([^:]+):.*## (.*)$$/\1|\2/' | \
	  sort -u | awk -F'|' '{printf "  %-22s %s\n", $$1, $$2}'

include $(sort $(wildcard mk/*.mk))

# last: the datasheets and the check over everything the included files added to the main job (make
# builds prerequisites in the order listed; a FAIL must not stop the stages after it from running)
all: datasheet check
