# Planted faults (issue 5): ixla/blocks/lna/faults.py writes each fault as a scratch copy under
# build/faults/<fault>/ and runs the check that must catch it (spec rows via the LNA benches,
# the kit's LVS, the kit's DRC) beside the un-faulted reference.  `make faults` prints what
# caught what and writes build/faults/report.json; exit 1 if a fault went uncaught.
# `make test-faults` runs the same as tests (part of `make test`, about 1 min on 2 cores).
FAULT_CORNERS ?= typ

.PHONY: faults test-faults
faults: | $(STAMP)                                           ## planted faults and the check that must catch each
	$(PY) -m ixla.blocks.lna.faults --corners $(FAULT_CORNERS)

test-faults: | $(STAMP)                                      ## the planted-fault tests
	$(PY) -m pytest -q tests/test_faults.py
