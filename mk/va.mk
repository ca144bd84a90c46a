# Verilog-A view of hbt_array_n<N> (docs/va_model.md): extracted from the kit model in ngspice
# at IC (total) and VCE, written as build/cells/<cell>/<cell>.va, compiled by openvaf to .osdi.
#   make va N=16 [IC=4m] [VCE=1.0]      (IC defaults to 0.25 mA per unit)
#   make va-check                       (N=16 @ 4 mA and N=4 @ 2 mA, VCE 1 V: S21/Y21/NF within 0.5 dB)
VA_N    = $(or $(N),16)
VA_CELL = hbt_array_n$(VA_N)
VA_DIR  = $(BUILD)/cells/$(VA_CELL)
VA_SRC   = $(DEPS_ixla.blocks.array.va)

.PHONY: va va-check va-lib
va: $(VA_DIR)/$(VA_CELL).osdi           ## Verilog-A view of hbt_array_n$(N), compiled

# one rule pair per N (the arrays' N list and N itself); the layout netlist, built first,
# sets the strap resistances in the model
define VA_RULE
$(BUILD)/cells/hbt_array_n$(1)/hbt_array_n$(1).va: $$(VA_SRC) $(BUILD)/cells/hbt_array_n$(1)/hbt_array_n$(1).spice | $$(STAMP)
	$$(PY) -m ixla.blocks.array.va --n $(1) $$(if $$(IC),--ic $$(IC)) --vce $$(or $$(VCE),1.0) --no-compile

$(BUILD)/cells/hbt_array_n$(1)/hbt_array_n$(1).osdi: $(BUILD)/cells/hbt_array_n$(1)/hbt_array_n$(1).va
	$$(PY) -m ixla.views.va $$< -o $$@
endef
$(foreach n,$(sort $(ARRAY_NS) $(VA_N)),$(eval $(call VA_RULE,$(n))))

# the sixth view of `make array N=..`, and of every N that `make arrays` builds
array array-va: $(VA_DIR)/$(VA_CELL).osdi

va-check: $(STAMP) $(DEPS_ixla.blocks.array.va_check)  ## compiled model vs transistor-level array
	$(PY) -m ixla.blocks.array.va_check --n 16 --ic 4m --n 4 --ic 2m --vce 1.0 --report $(BUILD)/reports/va_check.md

ARRAY_OSDI := $(foreach n,$(ARRAY_NS),$(BUILD)/cells/hbt_array_n$(n)/hbt_array_n$(n).osdi)
va-lib: $(BUILD)/lib/va/.copied          ## every N's .va/.osdi into build/lib/va/
arrays: $(BUILD)/lib/va/.copied
$(BUILD)/lib/va/.copied: $(ARRAY_OSDI)
	mkdir -p $(@D)
	cp $(ARRAY_OSDI) $(ARRAY_OSDI:.osdi=.va) $(@D)/
	touch $@
