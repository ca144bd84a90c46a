# Leaf cells of the LNA (nmos mirror, poly resistors, MIM capacitor) and the LNA layout.
# `make leaf-signoff` builds the registered leaf cases and runs DRC + LVS on each;
# `make lna-gds lna-drc lna-lvs` builds and signs off lna_n$(LNA_N).
LEAF_DIR  := $(BUILD)/leaf
# N defaults to the chosen design's (ixla/blocks/lna/design.yaml)
LNA_N     ?= $(LNA_DESIGN_N)
LNA_DIR   := $(BUILD)/cells/lna_n$(LNA_N)
LNA_GDS   := $(LNA_DIR)/lna_n$(LNA_N).gds
LNA_LCDL  := $(LNA_DIR)/lna_n$(LNA_N)_layout.cdl

.PHONY: leaf-signoff lna-gds lna-drc lna-lvs lna-layout

leaf-signoff: venv                                           ## DRC + LVS of the registered leaf cells
	$(PY) -m pytest -q tests/test_leaf_cells.py

lna-gds: $(LNA_GDS)                                          ## GDS of lna_n$(LNA_N) (the design's N unless LNA_N=...)
$(LNA_GDS): $(DEPS_ixla.blocks.lna.layout) | $(STAMP)
	$(PY) -m ixla.blocks.lna.layout $(LNA_N) $(LNA_DIR)

lna-drc: $(LNA_DIR)/drc.ok                                   ## kit DRC (full deck, no density) of the LNA
$(LNA_DIR)/drc.ok: $(LNA_GDS) $(DEPS_ixla.signoff.drc)
	$(PY) -m ixla.signoff.drc $(LNA_GDS) lna_n$(LNA_N) $(LNA_DIR)/drc && touch $@

lna-lvs: $(LNA_DIR)/lvs.ok                                   ## kit LVS of the LNA against its layout CDL
$(LNA_DIR)/lvs.ok: $(LNA_GDS) $(DEPS_ixla.signoff.lvs)
	$(PY) -m ixla.signoff.lvs $(LNA_GDS) $(LNA_LCDL) lna_n$(LNA_N) $(LNA_DIR)/lvs --ports '$(LNA_DESIGN_PINS)' && touch $@

lna-layout: lna-drc lna-lvs
