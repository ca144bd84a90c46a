# Planted faults (the document "Planted faults" lists them).  Each fault is a deliberate test
# bug that a test applies to a copy of a clean cell (its GDS, CDL, netlist or Verilog-A text, or
# a copy of a generator's source) in that test's own scratch folder (tests/faults/), then shows
# that the check named for it fails the copy and passes the clean cell.  The product plants no
# fault, and neither the main job nor `make bench` runs one; the tests are part of `make test`.
FAULT_TESTS = $(sort $(wildcard tests/test_faults_*.py)) tests/test_lvs_interface.py

.PHONY: faults test-faults
faults: | $(STAMP)                                           ## the planted faults: each one's test, the check that must catch it
	$(PY) -m pytest -q $(FAULT_TESTS)

test-faults: faults                                          ## the same
