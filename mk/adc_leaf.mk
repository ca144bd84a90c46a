# Flash-ADC leaf cells (issue 12): comparator, resistor ladder (B = 4, 5, 6), encoder gates,
# encoder (B = 4, 5, 6).  Views (gds spice cdl sym lef, and the Verilog-A model va + its compiled
# osdi) under build/cells/<cell>/, the kit's DRC (full deck, density aside) and LVS (against each
# cell's CDL), the comparator's corner loop.
#   make adc-leaves            every view, DRC and LVS of every leaf, the comparator's long form
#   make adc-comp | adc-ladder | adc-gates | adc-enc      all six views of one leaf family
#   make adc-comp-gds (… -spice -cdl -sym -lef -va; likewise adc-ladder-*, adc-gates-*, adc-enc-*)
#   make adc-va-check          the Verilog-A models against the transistor-level leaves (docs/adc_va.md)
#   make drc-adc-comp | lvs-adc-comp (… -ladder -gates -enc), drc-adc-leaves, lvs-adc-leaves
#   make adc-comp-short        the comparator at tt and ss/-40 C/1.08 V, 20 Monte Carlo runs
#   make adc-comp-long         13 corners, 200 Monte Carlo runs at 6 sets: build/results/adc_comp_long.json,
#                              docs/adc_comparator.md's tables and docs/img/adc_comp_offset_hist.png
#   make adc-comp-doc          the tables and the histogram again from the JSON (no simulation)
# Cell names derive from the leaves' parameters: build/adc_leaf_names.mk holds them (regenerated
# when a generator or its design data changes; written through a per-process temporary file, so
# two makes in one tree at once never move each other's file away).
ADC_BS        := 4 5 6
ADC_CELLS     := $(BUILD)/cells
adc_comma     := ,
ADC_VIEWS     := gds spice cdl sym lef
ADC_NAMES_MK  := $(BUILD)/adc_leaf_names.mk
# the names are functions of the leaves' parameters only: their generators and design data (not
# of the layout helpers, so an edit there does not re-derive them)
ADC_NAMES_SRC := $(addprefix ixla/blocks/adc/,comparator.py comparator.yaml ladder.py ladder.yaml gates.py encoder.py)

$(ADC_NAMES_MK): $(ADC_NAMES_SRC) | $(STAMP)
	@mkdir -p $(@D)
	$(PY) -c 'from ixla.blocks.adc import comparator as c, ladder as l, gates as g, encoder as e; \
s, t = g.library(); \
print("ADC_COMP_CELL :=", c.cell_name(c.design())); \
[print(f"ADC_LADDER_CELL_{b} :=", l.ladder_name(**l.design_params(b))) for b in ($(subst $() ,$(adc_comma),$(ADC_BS)),)]; \
[print(f"ADC_ENC_CELL_{b} :=", e.cell_name(b)) for b in ($(subst $() ,$(adc_comma),$(ADC_BS)),)]; \
print("ADC_GATE_CELLS :=", " ".join(g.cell_name(x, t) for x in s))' > $@.$$$$.tmp && mv -f $@.$$$$.tmp $@
ifeq ($(filter clean help,$(MAKECMDGOALS)),)
include $(ADC_NAMES_MK)
endif

# views of one cell: $(1) = cell
adc_views = $(foreach v,$(ADC_VIEWS),$(ADC_CELLS)/$(1)/$(1).$(v))
ADC_LADDER_CELLS = $(foreach b,$(ADC_BS),$(ADC_LADDER_CELL_$(b)))
ADC_ENC_CELLS    = $(foreach b,$(ADC_BS),$(ADC_ENC_CELL_$(b)))
ADC_LEAF_FAMILIES := comp ladder gates enc
ADC_CELLS_comp    = $(ADC_COMP_CELL)
ADC_CELLS_ladder  = $(ADC_LADDER_CELLS)
ADC_CELLS_gates   = $(ADC_GATE_CELLS)
ADC_CELLS_enc     = $(ADC_ENC_CELLS)

.PHONY: adc-leaves $(foreach f,$(ADC_LEAF_FAMILIES),adc-$(f) $(addprefix adc-$(f)-,$(ADC_VIEWS) va) drc-adc-$(f) lvs-adc-$(f)) \
        drc-adc-leaves lvs-adc-leaves adc-comp-short adc-comp-long adc-comp-doc adc-va-check

# one grouped rule per generator run: its views appear together (once the names are known)
ifneq ($(ADC_COMP_CELL),)
$(call adc_views,$(ADC_COMP_CELL)) &: $(DEPS_ixla.blocks.adc.comparator_layout) | $(STAMP)
	$(PY) -m ixla.blocks.adc.comparator_layout $(ADC_CELLS)
define ADC_B_RULES
$(call adc_views,$(ADC_LADDER_CELL_$(1))) &: $$(DEPS_ixla.blocks.adc.ladder) | $$(STAMP)
	$$(PY) -m ixla.blocks.adc.ladder views $(1)
$(call adc_views,$(ADC_ENC_CELL_$(1))) &: $$(DEPS_ixla.blocks.adc.encoder) | $$(STAMP)
	$$(PY) -m ixla.blocks.adc.encoder $(1)
endef
$(foreach b,$(ADC_BS),$(eval $(call ADC_B_RULES,$(b))))
$(foreach c,$(ADC_GATE_CELLS),$(call adc_views,$(c))) &: $(DEPS_ixla.blocks.adc.gates) | $(STAMP)
	$(PY) -m ixla.blocks.adc.gates $(ADC_CELLS)

endif

adc-comp: $(call adc_views,$(ADC_COMP_CELL))                   ## comparator leaf: gds spice cdl sym lef va
adc-ladder: $(foreach c,$(ADC_LADDER_CELLS),$(call adc_views,$(c)))   ## resistor ladders B = 4 5 6: all views
adc-gates: $(foreach c,$(ADC_GATE_CELLS),$(call adc_views,$(c)))     ## encoder gate cells: all views
adc-enc: $(foreach c,$(ADC_ENC_CELLS),$(call adc_views,$(c)))         ## encoders B = 4 5 6: all views
$(foreach f,$(ADC_LEAF_FAMILIES),$(foreach v,$(ADC_VIEWS),$(eval adc-$(f)-$(v): $$(foreach c,$$(ADC_CELLS_$(f)),$$(ADC_CELLS)/$$(c)/$$(c).$(v)))))

# the sixth view, Verilog-A: <cell>.va written by the family's ixla.blocks.adc.va_* module (from the
# cell's parameters and its measured figures: the comparator's from comp_benches' typical-corner
# decks, reused when the short or long form ran them, and converter.yaml's comp_record; the gates'
# and encoders' timing from the transistor-level gate bench), <cell>.osdi compiled by openvaf
adc_va_of = $(ADC_CELLS)/$(1)/$(1).va
ifneq ($(ADC_COMP_CELL),)
$(call adc_va_of,$(ADC_COMP_CELL)): $(DEPS_ixla.blocks.adc.va_comp) | $(STAMP)
	$(PY) -m ixla.blocks.adc.va_comp --no-compile
define ADC_VA_B_RULES
$(call adc_va_of,$(ADC_LADDER_CELL_$(1))): $$(DEPS_ixla.blocks.adc.va_ladder) | $$(STAMP)
	$$(PY) -m ixla.blocks.adc.va_ladder $(1) --no-compile
$(call adc_va_of,$(ADC_ENC_CELL_$(1))): $$(DEPS_ixla.blocks.adc.va_logic) | $$(STAMP)
	$$(PY) -m ixla.blocks.adc.va_logic enc $(1) --no-compile
endef
$(foreach b,$(ADC_BS),$(eval $(call ADC_VA_B_RULES,$(b))))
$(foreach c,$(ADC_GATE_CELLS),$(call adc_va_of,$(c))) &: $(DEPS_ixla.blocks.adc.va_logic) | $(STAMP)
	$(PY) -m ixla.blocks.adc.va_logic gates --no-compile
endif
$(ADC_CELLS)/%.osdi: $(ADC_CELLS)/%.va | $(STAMP)
	$(PY) -m ixla.views.va $< -o $@
$(foreach f,$(ADC_LEAF_FAMILIES),$(eval adc-$(f) adc-$(f)-va: $$(foreach c,$$(ADC_CELLS_$(f)),$$(ADC_CELLS)/$$(c)/$$(c).osdi)))
adc-comp-va adc-ladder-va adc-gates-va adc-enc-va:          ## Verilog-A view (.va, compiled .osdi) of that leaf family
adc-va-check: $(STAMP) $(DEPS_ixla.blocks.adc.va_check)    ## the leaves' Verilog-A models vs the transistor-level cells
	@mkdir -p $(BUILD)/reports
	$(PY) -m ixla.blocks.adc.va_check ladder 4 5 6 --report $(BUILD)/reports/adc_va_ladder.md
	$(PY) -m ixla.blocks.adc.va_check comp --report $(BUILD)/reports/adc_va_comp.md
	$(PY) -m ixla.blocks.adc.va_check gates --report $(BUILD)/reports/adc_va_gates.md
	$(PY) -m ixla.blocks.adc.va_check enc 4 --report $(BUILD)/reports/adc_va_enc.md

# sign-off: one kit DRC / LVS run per cell (the encoders hierarchically: their CDL holds the gates)
# (the declared pinout each LVS run checks the CDL's .SUBCKT line against: the cell's symbol)
define ADC_SIGNOFF_RULES
drc-adc-$(1): adc-$(1) | $$(STAMP)
	@set -e; $$(foreach c,$$(ADC_CELLS_$(1)),$$(PY) -m ixla.signoff.drc $$(ADC_CELLS)/$$(c)/$$(c).gds $$(c) $$(BUILD)/drc/$$(c);)
lvs-adc-$(1): adc-$(1) | $$(STAMP)
	@set -e; $$(foreach c,$$(ADC_CELLS_$(1)),$$(PY) -m ixla.signoff.lvs \
	  $$(ADC_CELLS)/$$(c)/$$(c).gds $$(ADC_CELLS)/$$(c)/$$(c).cdl $$(c) $$(BUILD)/lvs/$$(c)$(if $(filter enc,$(1)), --deep);)
endef
$(foreach f,$(ADC_LEAF_FAMILIES),$(eval $(call ADC_SIGNOFF_RULES,$(f))))
drc-adc-comp drc-adc-ladder drc-adc-gates drc-adc-enc:        ## kit DRC (full deck, no density) of that leaf family
lvs-adc-comp lvs-adc-ladder lvs-adc-gates lvs-adc-enc:        ## kit LVS of that leaf family against its CDLs
drc-adc-leaves: $(addprefix drc-adc-,$(ADC_LEAF_FAMILIES))     ## kit DRC of every ADC leaf cell
lvs-adc-leaves: $(addprefix lvs-adc-,$(ADC_LEAF_FAMILIES))     ## kit LVS of every ADC leaf cell

# the comparator's corner loop (comp_benches.FORMS); the long form also rewrites the doc's tables
ADC_COMP_SRC = $(DEPS_ixla.blocks.adc.comp_benches)
$(BUILD)/results/adc_comp_short.json: $(ADC_COMP_SRC) | $(STAMP)
	$(PY) -m ixla.blocks.adc.comp_benches short || { rm -f $@; exit 1; }
$(BUILD)/results/adc_comp_long.json: $(ADC_COMP_SRC) | $(STAMP)
	$(PY) -m ixla.blocks.adc.comp_benches long || { rm -f $@; exit 1; }
adc-comp-short: $(BUILD)/results/adc_comp_short.json         ## comparator short form (tt, ss cold), 20 MC runs
adc-comp-long: $(BUILD)/results/adc_comp_long.json            ## comparator long form + docs/adc_comparator.md tables
adc-comp-doc: $(BUILD)/results/adc_comp_long.json | $(STAMP)   ## comparator doc tables + histogram from the JSON
	$(PY) -m ixla.blocks.adc.comp_benches doc $<

adc-leaves: $(addprefix adc-,$(ADC_LEAF_FAMILIES)) drc-adc-leaves lvs-adc-leaves adc-comp-long   ## every ADC leaf: views, DRC, LVS, comparator long form
all: adc-leaves
