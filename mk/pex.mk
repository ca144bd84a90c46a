# RC extraction (docs/extraction.md): klayout-pex in its own Python 3.12 venv, driven by
# ixla/signoff/pex.py.   make pex GDS=build/x.gds TOP=cell [CDL=x.cdl] [PEX_OUT=x.pex.spice]
# klayout-pex wants Python >= 3.12: python3.13 or python3.12 found by name on PATH, the first that runs and
# can make a venv (mk/needs.sh checks it, apt-get gives python3.13-venv); kpex's netlists are
# byte-identical from either (docs/extraction.md)
PEX_PYTHON ?= $(shell for n in python3.13 python3.12; do for p in $$(type -aP $$n); do \
                $$p -c 'import venv, ensurepip' 2>/dev/null && { echo $$p; exit 0; }; done; done)
PEX_VENV   := .venv-pex
PEX_STAMP  := $(PEX_VENV)/.installed
KPEX_PIN   := klayout-pex==0.6.12

.PHONY: pex-venv pex
pex-venv: $(PEX_STAMP)                                       ## klayout-pex in its own Python 3.12 venv
$(PEX_STAMP): mk/pex.mk
	@test -n "$(PEX_PYTHON)" || { echo "pex-venv: no python3.13 or python3.12 on PATH that can make a venv (make needs; or set PEX_PYTHON=...)"; exit 2; }
	rm -rf $(PEX_VENV)
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q --upgrade pip
	$(PEX_VENV)/bin/pip install -q $(KPEX_PIN)
	touch $@

pex: venv pex-venv                                           ## RC extraction of any GDS: make pex GDS=x.gds TOP=cell
	@test -n "$(GDS)" -a -n "$(TOP)" || { echo "usage: make pex GDS=x.gds TOP=cell [CDL=x.cdl]"; exit 2; }
	$(PY) -m ixla.signoff.pex $(GDS) $(TOP) $(if $(CDL),--cdl $(CDL)) $(if $(PEX_OUT),--out $(PEX_OUT))

# the tests extract layouts, so they need the kpex venv
test test-long: pex-venv
