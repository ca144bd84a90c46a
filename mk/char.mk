# Characterisation of the npn13G2 unit and the DC-based noise method (issue 2).
CHAR_SRC  = $(DEPS_ixla.cmd.char)
.PHONY: char char-short size
char: docs/characterization.md           ## sweeps over corners and temperatures, plots, report
docs/characterization.md: $(CHAR_SRC) | $(STAMP)
	$(IXLA) char

char-short: $(STAMP)                     ## typ/27 C only (what the tests run)
	$(IXLA) char --short

size: $(STAMP)                           ## N and IC for Re(Zsopt) ~ 50 ohm at FREQ under IC_MAX
	$(IXLA) size --freq $(or $(FREQ),2e9) --ic-max $(or $(IC_MAX),10e-3)
