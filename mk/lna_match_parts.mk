# The LNA's external input match with real parts (issue 11, docs/lna_design.md "External match
# with real parts"): every network of ixla/blocks/lna/parts/match_parts.yaml and the stated one, ideal,
# with the stated Q and with the +-tolerance, at every corner of spec/lna.yaml on the schematic
# and the reduced extracted cell; the lossy cascade checked against ngspice at typ.  The
# datasheet's match_parts section reads the JSON (and draws the band plot beside the datasheet;
# make publish puts both in docs/).
#   make lna-match-parts      -> build/results/lna_match_parts.json, build/docs/img/lna_match_parts.png
LNA_MP_JSON := $(BUILD)/results/lna_match_parts.json
LNA_MP_PNG  := $(BUILD)/docs/img/lna_match_parts.png
# the reduced extracted netlist (mk/lna_signoff.mk's LNA_PEX_RED, which is read after this file)
LNA_MP_PEX  := $(LNA_DIR)/lna_n$(LNA_N).pex_red.spice

.PHONY: lna-match-parts
lna-match-parts: $(LNA_MP_JSON)                       ## LNA input match with real parts (Q, tolerance): NF/S11 penalty
$(LNA_MP_JSON) $(LNA_MP_PNG) &: $(DEPS_ixla.blocks.lna.match_parts) ixla/blocks/lna/parts/match_parts.yaml $(LNA_MP_PEX) | $(STAMP)
	$(PY) -m ixla.blocks.lna.match_parts --pex $(LNA_MP_PEX) --validate --json $(LNA_MP_JSON) --png $(LNA_MP_PNG)

# part of the main job; the datasheet's match_parts section reads the JSON
all: lna-match-parts
datasheet: lna-match-parts
