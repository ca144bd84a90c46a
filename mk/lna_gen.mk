# LNAs generated from a receiver's requirement (issue 14, docs/lna_generator.md): one command from
# spec/<chip>.yaml (family: lna) to a signed-off cell with its design record
# (ixla/blocks/lna/designs/<chip>.yaml), design note (docs/<chip>_design.md) and datasheet.
#   make lna SPEC=<chip>      generate and sign off one chip (spec/<chip>.yaml); short form
#   make lna-chips            every chip in LNA_CHIPS (part of `make`)
# The design search runs only when the record does not answer the table (its digest); the sign-off
# (layout, DRC, LVS, extraction + reduction, benches at every corner on both netlists, Monte Carlo,
# IREF sweep, datasheet) always.  `ixla lna` exits 1 on a row not met unless spec/unmet.yaml lists it.
LNA_CHIPS    ?= lna_wb lna_gnss lna_2g4
LNA_GEN_FORM ?= short
LNA_GEN_SRC   = $(DEPS_ixla.cmd.lna) $(DEPS_ixla.blocks.lna.generator) $(DEPS_ixla.blocks.lna.design_note)

.PHONY: lna lna-chips
lna: | $(STAMP)                                              ## generate + sign off one chip: make lna SPEC=<chip>
	@test -n "$(SPEC)" || { echo "usage: make lna SPEC=<chip>   (the table spec/<chip>.yaml)"; exit 2; }
	$(IXLA) lna --spec spec/$(patsubst spec/%,%,$(SPEC:.yaml=)).yaml --form $(LNA_GEN_FORM)

lna-chips: $(foreach c,$(LNA_CHIPS),$(BUILD)/results/$(c)_gen.json)   ## every generated LNA chip, signed off

define LNA_CHIP_RULE
$(BUILD)/results/$(1)_gen.json: spec/$(1).yaml $(wildcard ixla/blocks/lna/designs/$(1).yaml) $$(LNA_GEN_SRC) | $$(STAMP)
	$$(IXLA) lna --spec spec/$(1).yaml --form $$(LNA_GEN_FORM)
endef
$(foreach c,$(LNA_CHIPS),$(eval $(call LNA_CHIP_RULE,$(c))))

# the chips' results and datasheets are part of the main job; the checker and the datasheets read them
all: lna-chips
check datasheet: lna-chips
