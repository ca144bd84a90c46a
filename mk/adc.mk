# Flash ADC converter adc_b<B> (issue 13): netlists, layout and sign-off, the table's benches,
# check and datasheet.  (Leaf cells: mk/adc_leaf.mk; planted faults: mk/faults.mk.)
#   make adc                   everything below for B = 4, 5, 6 (part of `make all`)
#   make adc-spice adc-cdl     the converter's netlists build/cells/adc_b<B>/adc_b<B>.{spice,cdl}
#   make adc-gds               layouts build/adc_layout/b<B>/adc_b<B>.gds (with DRC and deep LVS:
#                              adc-signoff; build/results/adc_layout.json holds size, area, results)
#   make adc-sch               adc_b6's table at every corner, short form -> build/results/adc_sch.json
#   make adc-sch-long          the long form (1024-sample sines, 5 bisections)
#   make adc-pex               extracted view: kpex 2.5D RC of the comparator and the converter's
#                              ladder, TICER reduction, column wiring -> build/adc/pex/slices_b6_pex.spice
#   make adc-pex-meta          p_meta of the extracted comparator (its decision decks, every corner)
#   make adc-pex-sim           adc_b6's table on the extracted slice array, typ first, then the
#                              other corners -> build/results/adc_pex.json
#   make adc-pex-check         the comparator leaf: full vs reduced vs schematic (threshold, decision)
#   make adc-check             ixla check --block adc (every row, corner, view; unmet list)
#   make adc-datasheet         build/docs/adc_datasheet.md and its plots (make publish puts them in docs/)
#   make test-adc              the converter's tests (tests/test_adc_converter.py, test_adc_pex.py)
ADC_CONV_BS := 4 5 6

.PHONY: adc adc-spice adc-cdl adc-gds adc-signoff adc-sch adc-sch-long adc-check \
        adc-datasheet test-adc adc-pex adc-pex-meta adc-pex-sim adc-pex-check
all: adc

adc: adc-spice adc-cdl adc-signoff adc-sch adc-pex-sim adc-datasheet adc-check   ## the flash converter: netlists, layout, sign-off, benches, datasheet, check

# the generic checker and datasheets read the converter's results: make them first (make -j, and the
# main job, whose `all` lists check before adc)
check datasheet: adc-signoff adc-sch adc-pex-sim

ADC_NET_SRC := $(DEPS_ixla.blocks.adc.converter)
define adc_net_rules
$(BUILD)/cells/adc_b$(1)/adc_b$(1).spice: $(ADC_NET_SRC) | $(STAMP)
	@mkdir -p $$(@D)
	$(PY) -c 'from ixla.blocks.adc import converter as c; open("$$@", "w").write(c.spice($(1)))'
$(BUILD)/cells/adc_b$(1)/adc_b$(1).cdl: $(ADC_NET_SRC) | $(STAMP)
	@mkdir -p $$(@D)
	$(PY) -c 'from ixla.blocks.adc import converter as c; open("$$@", "w").write(c.cdl($(1)))'
endef
$(foreach b,$(ADC_CONV_BS),$(eval $(call adc_net_rules,$(b))))

adc-spice: $(foreach b,$(ADC_CONV_BS),$(BUILD)/cells/adc_b$(b)/adc_b$(b).spice)   ## SPICE netlists of adc_b4/5/6
adc-cdl: $(foreach b,$(ADC_CONV_BS),$(BUILD)/cells/adc_b$(b)/adc_b$(b).cdl)       ## CDL netlists of adc_b4/5/6

$(BUILD)/results/adc_layout.json: $(DEPS_ixla.blocks.adc.converter_layout) | $(STAMP)
	$(PY) -m ixla.blocks.adc.converter_layout $(ADC_CONV_BS)
adc-gds adc-signoff: $(BUILD)/results/adc_layout.json   ## layouts of adc_b4/5/6, full DRC (no density), deep LVS, areas

$(BUILD)/results/adc_sch.json: $(DEPS_ixla.blocks.adc.adc_benches) | $(STAMP)
	$(PY) -m ixla.blocks.adc.adc_benches --form short --b 6
adc-sch: $(BUILD)/results/adc_sch.json               ## adc_b6's table at every corner (schematic, short form)

# extracted view (ixla/blocks/adc/pex.py).  The comparator's GDS is the leaf's (mk/adc_leaf.mk names
# it; its names file is read here too, since this file is included before adc_leaf.mk)
-include $(BUILD)/adc_leaf_names.mk
ADC_PEX_NET := $(BUILD)/adc/pex/slices_b6_pex.spice
ADC_PEX_CORNERS := ss_cold ss_hot ff_cold ff_hot sf fs
$(ADC_PEX_NET): $(BUILD)/cells/$(ADC_COMP_CELL)/$(ADC_COMP_CELL).gds $(DEPS_ixla.blocks.adc.pex) \
                ixla/signoff/kpex_hbt.py | $(STAMP) pex-venv
	$(PY) -m ixla.blocks.adc.pex extract --b 6
adc-pex: $(ADC_PEX_NET)                              ## extracted slice array of adc_b6 (kpex 2.5D RC leaves, reduced, column wiring)

ADC_PEX_META := $(BUILD)/adc/pex/meta_pex.json
$(ADC_PEX_META): $(ADC_PEX_NET) $(DEPS_ixla.blocks.adc.pex)
	$(PY) -m ixla.blocks.adc.pex meta
adc-pex-meta: $(ADC_PEX_META)                        ## p_meta of the extracted comparator: its decision decks at every corner

$(BUILD)/results/adc_pex.json: $(ADC_PEX_NET) $(ADC_PEX_META) $(DEPS_ixla.blocks.adc.adc_benches) $(DEPS_ixla.blocks.adc.pex)
	$(PY) -m ixla.blocks.adc.pex sim typ
	$(PY) -m ixla.blocks.adc.pex sim $(ADC_PEX_CORNERS)
adc-pex-sim: $(BUILD)/results/adc_pex.json           ## adc_b6's table on the extracted view (typ, then the other corners)

adc-pex-check: $(ADC_PEX_NET)                        ## comparator leaf: full vs reduced vs schematic; tap error; column timing
	$(PY) -m ixla.blocks.adc.pex validate
	$(PY) -m ixla.blocks.adc.pex taps

adc-sch-long: | $(STAMP)                             ## adc_b6's table, long form (1024-sample sines)
	$(PY) -m ixla.blocks.adc.adc_benches --form long --b 6

adc-check: $(BUILD)/results/adc_sch.json $(BUILD)/results/adc_layout.json   ## hold adc_b6 against spec/adc.yaml
	$(IXLA) check --block adc

$(BUILD)/docs/adc_datasheet.md: $(BUILD)/results/adc_sch.json $(BUILD)/results/adc_layout.json $(BUILD)/cells/adc_b6/adc_b6.spice
	$(IXLA) datasheet --block adc
adc-datasheet: $(BUILD)/docs/adc_datasheet.md        ## build/docs/adc_datasheet.md with its plots (make publish: docs/)

test-adc: | $(STAMP) pex-venv                        ## the converter's tests (short form)
	$(PY) -m pytest -q tests/test_adc_converter.py tests/test_adc_pex.py --durations=10
