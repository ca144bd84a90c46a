# Sign-off summary of every block with a spec/<block>.yaml: the checker over every row, corner
# and view, the datasheets, and the release (refused while spec/unmet.yaml holds an entry).
.PHONY: check datasheet unmet release
check: | $(STAMP)                         ## every spec table vs measured results; exit 1 on a FAIL not in spec/unmet.yaml
	$(IXLA) check

datasheet: | $(STAMP)                     ## each block's datasheet (docs/) + plots from build/results/
	$(IXLA) datasheet

unmet: | $(STAMP)                         ## print the one list of figures not yet met and items not built yet
	@$(PY) -c "from ixla.check import unmet; print(unmet.describe(unmet.load(), unmet.load_unbuilt()))"

release: | $(STAMP)                       ## tag VERSION and write docs/releases/v$(VERSION).md (refused on an unmet figure)
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=x.y.z"; exit 2; }
	$(IXLA) release --version $(VERSION)
