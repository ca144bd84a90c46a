# npn13G2 arrays (issue 3).  `make array N=16` writes every view of hbt_array_n16 under
# build/cells/; `make drc-array N=16`, `make lvs-array N=16` check it with the kit's decks;
# `make arrays` builds N in ARRAY_NS and merges them into build/lib/.
ARRAY_NS   ?= 1 2 4 8 16 32 64 128
ARRAY_VIEWS := gds spice cdl sym lef
ARRAY_SRC   = $(DEPS_ixla.blocks.array.cmd)
CELLS      := $(BUILD)/cells
ALIB       := $(BUILD)/lib
N          ?= 16
ACELL       = hbt_array_n$(N)
comma      := ,

.PHONY: array $(addprefix array-,$(ARRAY_VIEWS)) drc-array lvs-array arrays \
        $(addprefix arrays-,$(ARRAY_VIEWS) symbols) drc-arrays array-area test-arrays test-arrays-long

# one grouped rule per N: the cell is built once and all its views written together
define ARRAY_VIEW_RULE
$(foreach v,$(ARRAY_VIEWS),$(CELLS)/hbt_array_n$(1)/hbt_array_n$(1).$(v)) &: $$(ARRAY_SRC) | $$(STAMP)
	$$(IXLA) array --n $(1)
endef
$(foreach n,$(sort $(ARRAY_NS) $(N)),$(eval $(call ARRAY_VIEW_RULE,$(n))))

array: $(foreach v,$(ARRAY_VIEWS),$(CELLS)/$(ACELL)/$(ACELL).$(v))   ## all views of hbt_array_n$(N)
$(foreach v,$(ARRAY_VIEWS),$(eval array-$(v): $(CELLS)/$(ACELL)/$(ACELL).$(v)))

drc-array: $(CELLS)/$(ACELL)/$(ACELL).gds | $(STAMP)   ## kit DRC (full deck, no density) of N
	$(PY) -m ixla.signoff.drc $< $(ACELL) $(BUILD)/drc/$(ACELL)

lvs-array: $(CELLS)/$(ACELL)/$(ACELL).gds $(CELLS)/$(ACELL)/$(ACELL).cdl | $(STAMP)   ## kit LVS of N vs its .cdl
	$(PY) -m ixla.signoff.lvs $^ $(ACELL) $(BUILD)/lvs/$(ACELL)

# libraries: one GDS, SPICE, CDL, LEF and the symbols folder (+ Verilog-A files if built)
ALL_ARRAY_VIEWS := $(foreach n,$(ARRAY_NS),$(foreach v,$(ARRAY_VIEWS),$(CELLS)/hbt_array_n$(n)/hbt_array_n$(n).$(v)))
ALIB_FILES := $(ALIB)/hbt_arrays.gds $(ALIB)/hbt_arrays.spice $(ALIB)/hbt_arrays.cdl $(ALIB)/hbt_arrays.lef
$(ALIB_FILES) &: $(ALL_ARRAY_VIEWS) $(DEPS_ixla.blocks.array.lib)
	$(IXLA) array --merge $(subst $() ,$(comma),$(strip $(ARRAY_NS)))
arrays: $(ALIB_FILES)                                 ## build all N and merge into build/lib/
arrays-gds: $(ALIB)/hbt_arrays.gds
arrays-spice: $(ALIB)/hbt_arrays.spice
arrays-cdl: $(ALIB)/hbt_arrays.cdl
arrays-lef: $(ALIB)/hbt_arrays.lef
arrays-sym arrays-symbols: $(ALIB_FILES)

drc-arrays: $(ALIB_FILES)                             ## DRC of all arrays placed in one top cell
	$(IXLA) array --merge $(subst $() ,$(comma),$(strip $(ARRAY_NS))) --drc-merged

array-area: docs/array_area.md                        ## bbox and µm² per unit for each N
docs/array_area.md: $(ARRAY_SRC) | $(STAMP)
	$(IXLA) array --area-table $@

test-arrays: | $(STAMP)                               ## short checks (N = 1, 4, 16, 64)
	$(PY) -m pytest -q -m "not slow" tests/test_array.py

test-arrays-long: | $(STAMP)                          ## every N in ARRAY_NS through DRC and LVS
	$(PY) -m pytest -q -m slow tests/test_array.py
