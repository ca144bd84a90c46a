# Planted faults (the document "Planted faults" lists them).  Each fault is a deliberate test
# bug that a test applies to a copy of a clean cell (its GDS, CDL, netlist or Verilog-A text, or
# a copy of a generator's source) in that test's own scratch folder (tests/faults/), then shows
# that the check named for it fails the copy and passes the clean cell.  The product plants no
# fault, and neither the main job nor `make bench` runs one; the tests are part of `make test`.
# the fault tests of the cells (the leaf cells' faults run beside their clean sign-off); the planted
# errors in the reducers of reported figures run with their cross-checks (make test-crosschecks)
FAULT_TESTS = $(sort $(wildcard tests/test_faults_*.py)) tests/test_lvs_interface.py tests/test_leaf_cells.py \
              tests/test_adc_comparator.py tests/test_adc_ladder.py tests/test_adc_gates.py tests/test_adc_va.py

.PHONY: faults test-faults
faults: | $(STAMP)                                           ## the planted faults: each one's test, the check that must catch it
	$(PY) -m pytest -q $(FAULT_TESTS)

test-faults: faults                                          ## the same
