# Sign-off summary of every block with a spec/<block>.yaml: the checker over every row, corner
# and view, the datasheets, and the release (refused while spec/unmet.yaml holds an entry).
# The main job writes the datasheets under build/docs/ (no tracked file); `make publish` copies
# the ones whose body changed into docs/ to be committed; `make check` fails while a committed
# datasheet is not the one the fresh results give.
.PHONY: check datasheet publish unmet release
check: datasheet | $(STAMP)               ## every spec table vs measured results; exit 1 on a FAIL not in spec/unmet.yaml or a stale datasheet
	$(IXLA) check --datasheets $(BUILD)/docs

datasheet: | $(STAMP)                     ## each block's datasheet + plots from build/results/ -> build/docs/
	$(IXLA) datasheet

publish: datasheet | $(STAMP)             ## copy the fresh datasheets and their plots into docs/ where they changed (then commit)
	$(IXLA) datasheet --publish

unmet: | $(STAMP)                         ## print the one list of figures not yet met and items not built yet
	@$(PY) -c "from ixla.check import unmet; print(unmet.describe(unmet.load(), unmet.load_unbuilt()))"

release: | $(STAMP)                       ## tag VERSION and write docs/releases/v$(VERSION).md (refused on an unmet figure)
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=x.y.z"; exit 2; }
	$(IXLA) release --version $(VERSION)
