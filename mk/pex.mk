# RC extraction (docs/extraction.md): klayout-pex in its own Python 3.12 venv, driven by
# ixla/signoff/pex.py.   make pex GDS=build/x.gds TOP=cell [CDL=x.cdl] [PEX_OUT=x.pex.spice]
PEX_PYTHON ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
PEX_VENV   := .venv-pex
PEX_STAMP  := $(PEX_VENV)/.installed
KPEX_PIN   := klayout-pex==0.6.12

.PHONY: pex-venv pex
pex-venv: $(PEX_STAMP)                                       ## klayout-pex in its own Python 3.12 venv
$(PEX_STAMP): mk/pex.mk
	@test -n "$(PEX_PYTHON)" || { echo "pex-venv: no Python 3.12 found (set PEX_PYTHON=...)"; exit 2; }
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q --upgrade pip
	$(PEX_VENV)/bin/pip install -q $(KPEX_PIN)
	touch $@

pex: venv pex-venv                                           ## RC extraction of any GDS: make pex GDS=x.gds TOP=cell
	@test -n "$(GDS)" -a -n "$(TOP)" || { echo "usage: make pex GDS=x.gds TOP=cell [CDL=x.cdl]"; exit 2; }
	$(PY) -m ixla.signoff.pex $(GDS) $(TOP) $(if $(CDL),--cdl $(CDL)) $(if $(PEX_OUT),--out $(PEX_OUT))

# the tests extract layouts, so they need the kpex venv
test test-long: pex-venv
