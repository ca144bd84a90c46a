# Cross-checks (issue 21): every figure a datasheet reports measured a second way on the same
# netlist (tests/test_crosscheck_*.py, part of `make test`); the table of them is data
# (spec/crosschecks.yaml) and docs/crosschecks.md is rendered from it.
.PHONY: crosschecks-doc test-crosschecks
crosschecks-doc: docs/crosschecks.md                          ## docs/crosschecks.md from spec/crosschecks.yaml
docs/crosschecks.md: spec/crosschecks.yaml ixla/check/crosscheck.py | $(STAMP)
	$(PY) -m ixla.check.crosscheck doc $@

test-crosschecks: | $(STAMP) pex-venv                         ## the cross-check tests alone (short form)
	$(PY) -m pytest -q tests/test_crosschecks_table.py tests/test_crosscheck_*.py --durations=10
