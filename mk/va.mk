# Verilog-A view of hbt_array_n<N> (docs/va_model.md): extracted from the kit model in ngspice
# at IC (total) and VCE, written as build/cells/<cell>/<cell>.va, compiled by openvaf to .osdi.
#   make va N=16 [IC=4m] [VCE=1.0]      (IC defaults to 0.25 mA per unit)
#   make va-check                       (N=16 @ 4 mA and N=4 @ 2 mA, VCE 1 V: S21/Y21/NF within 0.5 dB)
VA_N    = $(or $(N),16)
VA_CELL = hbt_array_n$(VA_N)
VA_DIR  = $(BUILD)/cells/$(VA_CELL)
VA_SRC  := ixla/views/va.py benches/op_hbt_array.cir benches/sp_va_vs_hbt_array.cir

.PHONY: va va-check va-lib
va: $(VA_DIR)/$(VA_CELL).osdi           ## Verilog-A view of hbt_array_n$(N), compiled

# a layout netlist, when the array has one, sets the strap resistances in the model
$(VA_DIR)/$(VA_CELL).va: $(VA_SRC) $(wildcard $(VA_DIR)/$(VA_CELL).spice) | $(STAMP)
	$(PY) -m ixla.views.va --n $(VA_N) $(if $(IC),--ic $(IC)) --vce $(or $(VCE),1.0) --no-compile

$(VA_DIR)/$(VA_CELL).osdi: $(VA_DIR)/$(VA_CELL).va
	openvaf $< -o $@

va-check: $(STAMP) $(VA_SRC) ixla/va_check.py  ## compiled model vs transistor-level array
	$(PY) -m ixla.va_check --n 16 --ic 4m --n 4 --ic 2m --vce 1.0 --report $(BUILD)/reports/va_check.md

va-lib: $(STAMP)                         ## all built .va/.osdi into build/lib/va/
	mkdir -p $(BUILD)/lib/va
	cp $(wildcard $(BUILD)/cells/hbt_array_n*/hbt_array_n*.va) $(wildcard $(BUILD)/cells/hbt_array_n*/hbt_array_n*.osdi) $(BUILD)/lib/va/
