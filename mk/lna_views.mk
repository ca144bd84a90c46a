# Views of the LNA cell lna_n<N> besides its netlists and GDS (issue 4, docs/lna_views.md):
#   make lna-views [LNA_VIEWS_N=32]    sym, lef, va (+ .osdi), xschem testbench; N: the design's
#   make lna-sym | lna-lef | lna-va | lna-xschem      one view each
#   make lna-va-check                  compiled model vs transistor level (S21, S11, NF), report
LNA_VIEWS_N  ?= $(LNA_DESIGN_N)
LNAV_CELL    := lna_n$(LNA_VIEWS_N)
LNAV_DIR     := $(BUILD)/cells/$(LNAV_CELL)
LNAV_SRC      = $(DEPS_ixla.blocks.lna.views)

.PHONY: lna-views lna-sym lna-lef lna-va lna-va-check lna-xschem
lna-views: lna-sym lna-lef lna-va lna-xschem            ## all views of lna_n$(LNA_VIEWS_N)

lna-sym: $(LNAV_DIR)/$(LNAV_CELL).sym                        ## xschem symbol of the LNA
$(LNAV_DIR)/$(LNAV_CELL).sym: $(LNAV_SRC) | $(STAMP)
	$(PY) -m ixla.blocks.lna.views sym --n $(LNA_VIEWS_N)

# from the GDS (built from the design by ixla.blocks.lna.layout when missing or older than its sources)
lna-lef: $(LNAV_DIR)/$(LNAV_CELL).lef                        ## LEF of the LNA (from its GDS)
$(LNAV_DIR)/$(LNAV_CELL).lef: $(LNAV_SRC) $(DEPS_ixla.blocks.lna.layout) | $(STAMP)
	$(PY) -m ixla.blocks.lna.views lef --n $(LNA_VIEWS_N)

lna-va: $(LNAV_DIR)/$(LNAV_CELL).osdi                        ## Verilog-A model of the LNA, compiled
$(LNAV_DIR)/$(LNAV_CELL).va $(LNAV_DIR)/$(LNAV_CELL).osdi $(LNAV_DIR)/$(LNAV_CELL)_va.spice &: $(DEPS_ixla.blocks.lna.va) | $(STAMP)
	$(PY) -m ixla.blocks.lna.va --n $(LNA_VIEWS_N)

lna-va-check: $(LNAV_DIR)/$(LNAV_CELL).osdi             ## model vs transistor level, same benches
	$(PY) -m ixla.blocks.lna.va --n $(LNA_VIEWS_N) --check --report $(BUILD)/reports/lna_va_check.md

lna-xschem: $(BUILD)/xschem/lna_tb.spice                     ## xschem testbench of the LNA (xschem/lna_tb.sch)
xschem/lna_tb.sch $(BUILD)/xschem/lna_tb.spice &: $(LNAV_SRC) | $(STAMP)
	$(PY) -m ixla.blocks.lna.views xschem --n $(LNA_VIEWS_N)
