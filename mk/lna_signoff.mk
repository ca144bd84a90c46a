# LNA layout-to-post-layout sign-off (docs/lna_signoff.md), for the chosen design's N
# (LNA_N, LNA_DIR, LNA_GDS from mk/layout_lna.mk; the design from ixla/blocks/lna/design.yaml).
#   make lna-layout     GDS, DRC (full deck, no density), LVS  -> build/results/lna_layout.json
#   make lna-pex        RC extraction                          -> $(LNA_DIR)/lna_n<N>.pex.spice
#   make sim-lna-pex    benches on it -> build/results/lna_pex.json, build/reports/lna_pre_post.md
#   make lna-fill-drc   filled tile + full DRC with density    -> build/results/lna_fill.json
LNA_PEX      := $(LNA_DIR)/lna_n$(LNA_N).pex.spice
# the benches run on the reduced RC network (TICER, docs/reduction.md: every row within 2e-5 dB)
LNA_PEX_RED  := $(LNA_DIR)/lna_n$(LNA_N).pex_red.spice
LNA_LAYJSON  := $(BUILD)/results/lna_layout.json
LNA_PEXJSON  := $(BUILD)/results/lna_pex.json
LNA_PREPOST  := $(BUILD)/reports/lna_pre_post.md
LNA_FILLJSON := $(BUILD)/results/lna_fill.json

.PHONY: lna-pex sim-lna-pex lna-fill-drc lna-signoff test-lna-signoff

lna-layout: $(LNA_LAYJSON)                                   ## GDS, DRC, LVS -> build/results/lna_layout.json
$(LNA_LAYJSON): $(LNA_DIR)/drc.ok $(LNA_DIR)/lvs.ok $(DEPS_ixla.blocks.lna.signoff)
	$(PY) -m ixla.blocks.lna.signoff layout-json

lna-pex: $(LNA_PEX)                                          ## RC extraction of the LNA (klayout-pex 2.5D)
$(LNA_PEX): $(LNA_DIR)/lvs.ok $(DEPS_ixla.blocks.lna.signoff) ixla/signoff/kpex_hbt.py | pex-venv
	$(PY) -m ixla.blocks.lna.signoff pex

$(LNA_PEX_RED): $(LNA_PEX) $(DEPS_ixla.signoff.reduce)
	$(PY) -m ixla.blocks.lna.signoff reduce

$(LNA_PEXJSON): $(LNA_PEX_RED) $(LNA_SIM_SRC)
	$(PY) -m ixla.blocks.lna.benches --view pex --netlist $(LNA_PEX_RED) --cell lna_n$(LNA_N) --form $(LNA_FORM)

sim-lna-pex: $(LNA_PREPOST)                                  ## benches on the extracted LNA; pre/post report
$(LNA_PREPOST): $(LNA_PEXJSON) $(BUILD)/results/lna_sch.json $(LNA_LAYJSON) $(DEPS_ixla.blocks.lna.signoff)
	$(PY) -m ixla.blocks.lna.signoff compare

lna-fill-drc: $(LNA_FILLJSON)                                ## filled tile of the LNA through the density rules
$(LNA_FILLJSON): $(LNA_GDS) $(DEPS_ixla.blocks.lna.signoff)
	$(PY) -m ixla.blocks.lna.signoff fill

lna-signoff: lna-layout sim-lna-pex lna-fill-drc             ## the LNA's whole sign-off: layout, extraction, post-layout benches, filled tile

test-lna-signoff: venv pex-venv                              ## tests of the LNA sign-off chain
	$(PY) -m pytest -q tests/test_lna_signoff.py
