# Sign-off summary of the LNA: the checker over every row/corner/view, and the datasheet.
.PHONY: check datasheet
check: | $(STAMP)                         ## spec table vs measured results (exit 1 on any FAIL)
	$(IXLA) check

datasheet: | $(STAMP)                     ## docs/datasheet.md + plots from build/results/
	$(IXLA) datasheet
