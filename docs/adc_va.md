# Verilog-A view of the flash-ADC leaf cells (`<cell>.va`, issue 12)

Every ADC leaf cell now has six views in `build/cells/<cell>/`: GDS, SPICE, CDL, xschem symbol, LEF
and a **Verilog-A model** (`<cell>.va`, compiled by openvaf to `<cell>.osdi` and loaded into ngspice
with `pre_osdi`). Each model is written by Python from the cell's parameters and its measured
figures, has the transistor-level cell's pins in its SPICE subckt order (read from the `.subckt`
line) and is checked against the transistor-level cell on a bench both run.

```
make adc-comp-va adc-ladder-va adc-gates-va adc-enc-va   # .va by the writer, .osdi by python -m ixla.views.va
make adc-comp | adc-ladder | adc-gates | adc-enc         # all six views of a family (adc-leaves: all)
make adc-va-check                                        # the proofs -> build/reports/adc_va_{ladder,comp,gates,enc}.md
.venv/bin/python -m pytest -q tests/test_adc_va.py       # the same, with planted faults (about 3 min)
```

| family | writer | proof bench |
|---|---|---|
| comparator `adc_comp_*` | `ixla/blocks/adc/va_comp.py` | `benches/tran_adc_comp_va.cir` |
| ladders `adc_ladder_b<B>_*` | `ixla/blocks/adc/va_ladder.py` | `benches/op_adc_ladder_va.cir` |
| gate cells `adc_<gate>_*`, encoders `adc_enc_b<B>` | `ixla/blocks/adc/va_logic.py` | `benches/tran_adc_gates_va.cir`, `benches/tran_adc_enc_va.cir` |

Shared helpers in `ixla/blocks/adc/va.py`; the proofs in `ixla/blocks/adc/va_check.py`.

## What openvaf/OSDI allows (measured here)

openvaf (OpenVAF-reloaded on this machine) compiles event statements and analog operators that
ngspice's OSDI interface then does not honour: `@(cross(...))` and `@(above(...))` compile but
never fire (the variable they set stays at its initial value), `transition()` passes its argument
through without delay or slope, and `absdelay()` crashes ngspice (segmentation fault). So the
models keep every state on an **internal node as a charge**: sampling and holding are switched
conductances (tanh of the clock at VDD/2), delays are RC stages followed by a threshold, decisions
are tanh thresholds. A model variable holds nothing from one time step to the next.

## Comparator (`adc_comp_w6_l1`)

Pins `VIP VIN VRP VRN CLK TP0…TP4 TN0…TN4 OUTP OUTN VDD VSS`.

* **Decision**: a latch node x follows the seed x0 = xs·tanh(k·vd/xs) while CLK is low, with
  vd = (VIP − VIN) − (VRP − VRN) − offset − trim_step·code and code = Σ2^k (TP<k> − TN<k>) (pins
  read at VDD/2); while CLK is high it regenerates, dx/dt = (2 tanh x − x)/τ. When |x| passes 1 it
  sets an SR state, which holds through reset (bistable node), so **the output keeps the decision
  until the next one**, as the cell's NAND SR latch. The decision time therefore grows as
  τ ln(1/|vd|) and an input left unresolved at the end of the evaluation phase leaves the previous
  output: metastability is in the model.
* **Figures** (`va_comp.comp_figures`, at mos_tt/27 °C/1.2 V): τ = τ_in = 35.1 ps, the measured
  slope of the decision time against ln(1/|vd|), and the trim step 2.515 mV/code, both from
  `converter.yaml`'s `comp_record`; from comp_benches' own typical-corner decks (the same deck text
  and tag as the short and long forms, reused when they already ran): t_out(¼ LSB) = 458.2 ps
  (CLK 50 % to OUTP = OUTN), output rise 82.7 ps into 5 fF, energy per conversion 386.7 fJ from VDD
  and 4.94 fJ from the clock, differential input capacitance 25.2 fF.
* **Timing constants**: the seed is linear in vd up to VDD/2 (k = 0.5/0.6 V); the part of t_out(¼
  LSB) the latch does not take is an inertial delay (the latch buffers and SR gates); the output
  driver resistance r_out = t_rise/(2.2·5 fF) = 7.5 kΩ.
* **Supply**: a capacitor c_sw = E_conv/VDD² − C_load (264 fF) precharged from VDD while CLK is low
  and discharged while it is high: CV²f, scales with the clock rate and VDD² (C_load: the bench's
  output charge, which the model's driver draws from VDD itself). CLK: c_clk = E_clk/VDD² (3.4 fF).
  VIP, VIN, VRP, VRN: 2·C_in,diff = 50.5 fF each to VSS.

**Measured agreement** (`make adc-va-check`, `.venv/bin/python -m ixla.blocks.adc.va_check comp`;
tran_adc_comp_va.cir with comp_benches' conditions: 500 MS/s, 40 Ω taps, 5 fF loads; every
decision toggles the outputs):

| VRP − VRN (V) | input − threshold (LSB, B = 6) | decision cell / model | t_out cell (ps) | t_out model (ps) | Δ |
|---|---|---|---|---|---|
| +0.000 | ±1 | agree | 419.4 / 419.4 | 409.7 | −9.7 ps |
| +0.000 | ±2 | agree | 401.4 / 401.4 | 385.2 | −16.2 ps |
| +0.000 | ±3 | agree | 391.2 / 391.2 | 371.0 | −20.2 ps |
| +0.250 | +1 / −1 | agree | 396.4 / 411.3 | 409.7 | +13.4 / −1.7 ps |
| +0.250 | +2 / −2 | agree | 379.8 / 389.5 | 385.2 | +5.4 / −4.3 ps |
| +0.250 | +3 / −3 | agree | 369.7 / 379.1 | 371.0 | +1.3 / −8.0 ps |
| −0.484 | +1 / −1 | agree | 396.1 / 367.2 | 410.2 / 409.7 | +14.1 / +42.5 ps |
| −0.484 | +2 / −2 | agree | 367.7 / 352.5 | 385.2 | +17.5 / +32.7 ps |
| −0.484 | +3 / −3 | agree | 355.0 / 343.2 | 371.0 | +16.0 / +27.9 ps |

All 18 decisions agree; **t_out within 11.6 %** (limit 15 %); energy per conversion cell/model
377/389, 369/389, 356/389 fJ (≤ 9.3 %, limit 15 %); C_in,diff 25.23 / 25.23 fF (the deck the
figure came from, reproduced: a check of the model's capacitors, not an independent figure). At
small inputs (same bench, model against cell, not in the test): 1 mV 506 / 497 ps, 0.1 mV
587 / 564 ps, 10 µV 668 / 656 ps.

Trim pins (`va_check.comp_trim_check`): at code +31 (TP<4:0> high, ≈ +78 mV) all six inputs
(±1–3 LSB about the middle threshold) decide 0 on cell and model, at −31 (TN<4:0> high) all 1.

**Not captured**: the systematic threshold shift with the taps' resistance (−1.6 % of VRP − VRN
with 40 Ω taps, docs/adc_comparator.md: the end slices' ±1 LSB inputs are effectively 0.5 and 1.5
LSB, which is why they differ most in t_out above) and the dependence of t_out on the common mode
and on the sign of the input; kickback onto the taps (the reference pins are plain capacitors);
the random offset (a parameter, 0 by default) and noise; the trim step's corner dependence (the
step is typ's; the model has no corners at all: every figure is mos_tt/27 °C/1.2 V); the first
decision after power-up (the SR state starts at mid-rail until the first decision); the
supply current's shape within a cycle (only its charge per cycle).

## Ladders (`adc_ladder_b<B>_*`)

Pins `vrp vrn t1 … t<2^B−1> vss`; one resistor per segment between the same nodes as the netlist.
R per segment from the cell's design values (w, l from `ladder.geometry`) and the kit's card as
the SPICE netlist instantiates it: R = rsh·l/(w + dw + xw) + 2·rzspec/w — the corner's sheet
resistance (cornerRES.lib, 7 Ω/□ at res_typ), the subckt's effective width (w + 0.01 µm), the
r3_cmc model's xw (0.01 µm) and its two heads (rzspec = 4.5 Ω·µm each) — with the card's tc1/tc2.
The PCell's own formula (used to size the segment) reads 0.97 % higher for B = 4 (60.13 against
59.55 Ω): it leaves out xw, so the model does not use it.

**Measured agreement** (`.venv/bin/python -m ixla.blocks.adc.va_check ladder 4 5 6`; references
0.85/0.35 V behind 5 Ω each, and R_DC with 1 V across a second copy):

| ladder | R_DC netlist (Ω) | R_DC model (Ω) | ΔR | max tap deviation | limits |
|---|---|---|---|---|---|
| B = 4 | 952.8252 | 952.8239 | −0.0001 % | 0.00001 % | 1 %, 0.1 % |
| B = 5 | 383.1582 | 383.1577 | −0.0001 % | 0.00001 % | 1 %, 0.1 % |
| B = 6 | 159.9470 | 159.9468 | −0.0001 % | 0.00001 % | 1 %, 0.1 % |

Also measured (models written at that corner): B = 6 at res_wcs/125 °C 229.4714 / 229.4711 Ω, B = 4
at res_bcs/−40 °C 669.3852 / 669.3843 Ω. **Not captured**: resistor mismatch (res_typ_mismatch),
the r3_cmc card's voltage and self-heating terms (below 1e-4 here), the poly's capacitance to the
substrate and the dummies (they carry no current); one corner per written model (`corner=`).

## Gate cells and encoders

Gates (`adc_inv`, `nand2`, `nor2`, `maj3n`, `xor2`, `dff`, `clkbuf`): the cell's truth table
(`Spec.logic`) as a sum of minterms of the inputs' levels (tanh at VDD/2: exact at 0 and 1), an
inertial delay (RC and a threshold: pulses shorter than the delay are swallowed, as in the cell),
an output driver from the rails whose pull-up/pull-down resistance gives the measured 10–90 %
rise/fall into 5 fF (comparator.yaml's `cload`, an encoder gate input). The flip-flop is a master
(transparent while clk is low) and a slave (while high) track/hold node with a weak keeper. The
timing is measured on the transistor-level cells in the same bench the proof runs
(`va_logic.gate_run`). The encoder (`adc_enc_b<B>`, pins `t1 … t<N−1> clk d0 … d<B−1> vdd vss`) is
its gate netlist (`encoder.netlist`: majority bubble correction, Gray, binary) evaluated as logic at
VDD/2, and one master-slave register per output bit (one clock of latency); its clock-to-output
delay is the clock buffer's plus the flip-flop's as measured on the gate cells.

**Measured agreement** (`va_check gates`, `va_check enc 4`): every gate's truth table agrees with
the transistor-level cell (16 steps each, the flip-flop's 7 registered values); delays cell/model:
inv 35.9/36.1, nand2 44.0/43.7, nor2 53.1/53.5, maj3n 54.0/54.1, xor2 77.1/77.2, dff (clk→q)
160.0/162.8, clkbuf 84.0/84.5 ps. Encoder B = 4 at transistor level: **108 of 108 patterns** (every
code, its single and double bubbles, 500 MS/s) registered the same code by model and cell, both
equal to the gate-level model; clock-to-d 235 / 226 ps. B = 6 at transistor level
(`.venv/bin/python -m ixla.blocks.adc.va_check enc 6`, 15.7 min here, not in the test): **492 of 492
patterns** the same, clock-to-d 242 / 226 ps; the test runs B = 6's model against the gate-level
model on the same 492 patterns (no difference) instead.

**Not captured**: input capacitance (the inputs draw no current), internal power (only the output
load's charge is drawn from VDD), timing per input and per corner (one mean delay per cell at typ),
the encoder's internal glitches and its setup/hold window (its register samples the logic of the
inputs at the clock edge).

## Planted faults (tests/test_adc_va.py)

The writers carry no fault switch: the test damages a copy of the generated model text (its
first line `// DELIBERATE TEST BUG: ...`; the transforms are in tests/faults/adc.py), compiles it
and runs the same proof on it. A ladder model with segment 5 of B = 4 at 2× reads R_DC +6.25 %
and taps up to 3.9 % off: the proof fails. A comparator model with OUTP and OUTN swapped
disagrees on all 18 decisions: the proof fails. The generated models pass the same proofs.

Test run: `.venv/bin/python -m pytest -q tests/test_adc_va.py tests/test_adc_leaf_make.py` — 17
passed in 160–207 s on this machine, depending on its load (comparator and its trim ≈ 90 s, encoder B = 4 at transistor level
≈ 70 s, the rest ≈ 20 s, with the comparator's figure decks already run; at most two ngspice
processes at a time).
