# Leaf cells of the LNA (nmos mirror, poly resistors, MIM capacitor) and the LNA layout.
# `make leaf-signoff` builds the registered leaf cases and runs DRC + LVS on each;
# `make lna-gds lna-drc lna-lvs` builds and signs off lna_n$(LNA_N).
LEAF_DIR  := $(BUILD)/leaf
# N defaults to the chosen design's (ixla/blocks/lna/design.yaml)
LNA_N     ?= $(strip $(shell awk '/^ *n:/{print $$2; exit}' ixla/blocks/lna/design.yaml))
LNA_DIR   := $(BUILD)/cells/lna_n$(LNA_N)
LNA_GDS   := $(LNA_DIR)/lna_n$(LNA_N).gds
LNA_LCDL  := $(LNA_DIR)/lna_n$(LNA_N)_layout.cdl

.PHONY: leaf-signoff lna-gds lna-drc lna-lvs lna-layout

leaf-signoff: venv
	$(PY) -m pytest -q tests/test_leaf_cells.py

lna-gds: $(LNA_GDS)
$(LNA_GDS): ixla/blocks/lna/layout.py ixla/blocks/lna/netlist.py ixla/blocks/array/layout.py ixla/blocks/lna/design.yaml | $(STAMP)
	$(PY) -m ixla.blocks.lna.layout $(LNA_N) $(LNA_DIR)

lna-drc: $(LNA_DIR)/drc.ok
$(LNA_DIR)/drc.ok: $(LNA_GDS)
	$(PY) -m ixla.signoff.drc $(LNA_GDS) lna_n$(LNA_N) $(LNA_DIR)/drc && touch $@

lna-lvs: $(LNA_DIR)/lvs.ok
$(LNA_DIR)/lvs.ok: $(LNA_GDS)
	$(PY) -m ixla.signoff.lvs $(LNA_GDS) $(LNA_LCDL) lna_n$(LNA_N) $(LNA_DIR)/lvs && touch $@

lna-layout: lna-drc lna-lvs
