# adc — 4/5/6-bit flash ADC (`adc_b<B>`) and its leaf cells

A flash converter at 500 MS/s on the kit's 1.2 V CMOS (sg13_lv_nmos / sg13_lv_pmos, rsil): two
reference ladders, 2^B − 1 calibrated comparator slices, a trim store with its load logic and a
bubble-correcting encoder. Table `spec/adc.yaml`, datasheet `docs/adc_datasheet.md`.

**Leaf cells** (issue 12), each with six views in `build/cells/<cell>/`: `.gds .spice .cdl .sym .lef`
and the Verilog-A model `.va` (+ its compiled `.osdi`):

| cell | pins (subckt order) | doc |
|---|---|---|
| comparator `adc_comp_w6_l1` | VIP VIN VRP VRN CLK TP0…TP4 TN0…TN4 OUTP OUTN VDD VSS | docs/adc_comparator.md |
| ladders `adc_ladder_b<B>_rsil_…` (B = 4, 5, 6) | vrp vrn t1 … t<2^B−1> vss | docs/adc_ladder_encoder.md |
| gate cells `adc_{inv,nand2,nor2,maj3n,xor2,dff,clkbuf}_…` | inputs, output, vdd vss | docs/adc_ladder_encoder.md |
| encoders `adc_enc_b<B>` | t1 … t<2^B−1> clk d0 … d<B−1> vdd vss | docs/adc_ladder_encoder.md |
| Verilog-A models of all of them | the cell's pins | docs/adc_va.md |

**Converter** (issue 13): `adc_b<B>` pins VIP VIN VRP VRN CLK SDI SCK SWE SDO D[B−1:0] VDD VSS;
docs/adc_converter.md.

| file | what |
|---|---|
| `comparator.py`, `comparator.yaml` | the comparator's device list → SPICE and CDL; design values and bench conditions |
| `comparator_layout.py` | its layout and views |
| `comp_benches.py` | its benches and corner loop (short/long form, Monte Carlo, calibration) |
| `ladder.py`, `ladder.yaml` | the ladder: analysis, layout, views, MC and kickback benches |
| `gates.py`, `encoder.py`, `digital_benches.py` | gate cells drawn from kit PCells, the encoder built from them, its transistor-level bench |
| `va.py`, `va_comp.py`, `va_ladder.py`, `va_logic.py` | the leaves' Verilog-A models (shared helpers; comparator; ladders; gates and encoders) |
| `va_check.py` | the models against the transistor-level cells |
| `converter.py`, `converter.yaml`, `converter_layout.py` | the converter's netlists, design data (incl. `comp_record`, the comparator's figures), layout and sign-off |
| `adc_benches.py`, `datasheet.py` | the converter's table runner, datasheet |
| `crosscheck_static.py`, `crosscheck_dynamic.py`, `crosscheck_meta.py` | every reported figure measured a second way (docs/crosschecks.md): a ramp histogram (`tran_adc_ramp`), sine fits, a second power run (`tran_adc_cin_power`), Cin by `.ac` (`ac_adc_cin`), a code step, a direct count of undecided comparisons (`tran_adc_comp_meta`) |

**Regenerate and check**
```
make adc-leaves                                  # every leaf: six views, kit DRC and LVS, comparator long form
make adc-comp adc-ladder adc-gates adc-enc       # one family's views (one view: adc-comp-lef, adc-comp-va, …)
make drc-adc-leaves lvs-adc-leaves adc-va-check  # sign-off of the leaves; models vs cells
make adc                                         # the converter: netlists, layouts, DRC/LVS, table, datasheet
.venv/bin/python -m pytest -q tests/test_adc_comparator.py tests/test_adc_ladder.py tests/test_adc_gates.py \
    tests/test_adc_va.py tests/test_adc_leaf_make.py tests/test_adc_converter.py
make faults                                      # the converter's planted faults, with the other blocks' (the leaf
                                                 # cells' are in their own tests above)
```
