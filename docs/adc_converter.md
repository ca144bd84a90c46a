# Flash ADC, part 2: the converter `adc_b<B>` (issue 13)

The 4-, 5- and 6-bit flash converter built from the leaf cells of part 1
(docs/adc_comparator.md, docs/adc_ladder_encoder.md, docs/adc_hand_analysis.md); its table is
spec/adc.yaml (the figures of adc_b6), its datasheet docs/adc_datasheet.md (generated).
Figures quoted here come from `python -m ixla.blocks.adc.adc_benches --form short --b 6`
(build/results/adc_sch.json) and `python -m ixla.blocks.adc.converter_layout`
(build/results/adc_layout.json); the datasheet holds the current ones.

## What the converter is

| part | cell | what it does |
|---|---|---|
| column | `adc_core_b<B>` | two reference ladders and 2^B − 1 slices |
| ladders | `adc_ladder_b<B>_rsil_…` ×2 | A from VRN (bottom) to VRP, B from VRP to VRN (the same cell, ports swapped): slice k finds t_k on A and t_(2^B−k) on B in its own row, so each tap carries one comparator reference input |
| slice | `adc_slice_adc_comp_w6_l1` | the comparator (`adc_comp_w6_l1`, double-tail, differential-difference, 5+5 trim bits), its ten trim bits (`bit6t`, write-only static bits on the word line WL = NOR(PA, PB)) and the synchronising flip-flop that takes the decision at the next rising edge |
| control | `adc_ctrl_b<B>` | trim-load shift register (SDI/SCK → SDO; 10 data + B address bits), bit-line drivers, address predecoders gated by SWE, clock buffers CLK → CKC (comparators) and CLK → CKS (flip-flops, encoder) |
| encoder | `adc_enc_b<B>` | bubble-correcting majority, thermometer → Gray → binary, registered (part 1) |

Pins: VIP, VIN, VRP, VRN, CLK, SDI, SCK, SWE, SDO, D[B−1:0], VDD, VSS. Latency: the comparators
sample at rising edge n, the slice flip-flops take the decision at edge n+1, the encoder's
registers at edge n+2: **2 cycles**, D valid t_cq after edge n+2 (measured: tran_adc_digital).

### Why a trim store on chip, and why this one
The comparator's raw offset (σ ≈ 11 mV at tt, 0.7 LSB of B = 6) gives a linearity yield of 0 %;
the yield row needs σ ≤ 0.104 LSB, which sizing alone buys only at 3.8× the input-capacitance
row (docs/adc_hand_analysis.md). So the converter is **calibrated in the foreground** and must
hold 10 bits per slice. The store chosen is a
write-only 6-transistor bit per trim bit, written through bit lines shared by the column and a
per-slice word line decoded from two predecoded lines: 6 transistors per bit instead of the 20
of a flip-flop (the hand analysis had 0.108 mm² of flip-flops for 630 bits). Alternatives and
why not: trim codes as pins (630 pins); a shift register through the slices (10 flip-flops per
slice: simplest wiring, ~3× the storage area). The word line NOR and the address predecoders are
ordinary gates of the gate library; the load sequence is in `converter.py`'s docstring.

### The calibration, and a finding: the comparators' gain is not 1
`benches/tran_adc_static.cir` runs the whole static characterisation of a corner in one ngspice
session (the slice array: both ladders and all comparators, each with its own input source and
its trim bits from sources, one clocked decision per step, all slices in parallel):

1. **raw thresholds**: bisection of every untrimmed threshold over ±12 LSB (7 decisions);
2. **targets**: the least-squares line through them;
3. **calibration**: binary search of each slice's signed trim code at its target (6 decisions);
4. **transitions**: bisection over target ± ½ LSB (4 decisions short form, 5 long), then DNL/INL
   (endpoint fit), missing codes; a transition whose bisection ends at its bracket's edge (every
   decision alike) is undecided, its level may lie beyond the bracket: it and the figures that
   depend on it (DNL, INL, missing codes, sample rate, resolution) are reported as not measured,
   each judged FAIL;
5. analog power over clock periods at fs.

Calibrating to the *ideal* thresholds (an earlier version of the calibration) ran out of trim range at
B = 6 (36 to 48 of 63 slices at ±31 codes, even without mismatch): the converter's thresholds are
**compressed by about 35 %** against (VRP − VRN) (gain error −33 … −40 % over the corners;
−16 % at B = 4). The differential-difference comparator's reference pair sees the ladder taps
(tens of ohms, shared kickback of 63 comparators) and the input pair a 25 Ω source; the two pairs'
charge injection at the evaluation edge differ, which shows as a gain below 1. A gain error is
not a linearity error: the calibration now trims the thresholds to their own best line and only
the non-linear part and the random offsets use trim range (codes within ±30 at every corner).
Consequence, **not met and listed in the report**: the converter's full scale is ≈ 0.65 Vpp
differential with VRP − VRN = 0.5 V, not the brief's 1.0 Vpp. Raising VRP − VRN to ≈ 0.77 V
(0.985/0.215 V) should restore it; not verified (the reference pair then runs at 0.215 V gate).
The spec table has no full-scale row; the sine benches use −0.5 dB of the measured full scale.

## Benches (ngspice control scripts, benches/*_adc*.cir) and the short form

| bench | measures | how |
|---|---|---|
| `tran_adc_static.cir` | DNL, INL, missing codes, resolution, sample rate, analog power | above; one session per corner |
| `tran_adc_sine.cir` | ENOB, SNDR, SFDR near fs/64-ish and near fs/2, with and without jitter | coherent sine (prime cycles), decided **sample by sample at transistor level**: only the (sample, slice) pairs within a margin of the slice's threshold are simulated (each slice gets one pair per step, its input the true sine moving through the aperture), the others are decided by more than the dynamic error; thermometer → code by the encoder's logic |
| `tran_adc_cin.cir` | input capacitance | clocked slice array on common VIP/VIN, small sine at fs/4, fundamental of the input current |
| `tran_adc_digital.cir` | digital power, latency, functional test of the digital path | clock buffers, 2^B − 1 synchronising flip-flops and the encoder as in the netlist, fed with the thermometer codes of a near-Nyquist sine |
| `tran_adc.cir` | the whole converter, transistor level | B = 4 only in practice (16 periods ≈ 5 CPU-min); trim codes as initial states of the bits |

Short form (`tests/test_adc_converter.py`, `make adc-sch`): adc_b6 at all seven corners: static
(7 + 6 + 4 decisions), a 64-sample sine with 31 cycles near fs/2 at every corner, a 128-sample
sine with 3 cycles (fs/43) and the jittered near-Nyquist sine at typ, input capacitance,
digital power; long form (`make adc-sch-long`): 1024-sample sines, 5 bisections.

**Monte Carlo (linearity yield).** The short form uses a behavioural model fed by measured
figures: the comparator's raw and calibrated offset σ and the trim step from part 1's Monte
Carlo (build/results/adc_comp_short.json), the converter's nominal thresholds and calibration
codes at typ from the static bench, the trim range (±31): per sample every slice draws a raw
offset, its calibration needs codes_nom + raw/step, a slice beyond ±31 keeps the excess, the
others a calibration residual. The long form can run the transistor-level static bench on
`mos_tt_mismatch` with one seed per sample (`static_call(..., mismatch=True, seed=s)`); at
≈ 4 CPU-min per sample, 200 samples are ≈ 13 CPU-hours; it has not been run.

**Metastability.** From part 1's measured regeneration (dv_meta at the end of the comparator's
evaluation, T/2): the SR latch holds the state through reset and the slice's flip-flop samples
it T/2 later, so the residual shrinks by exp(−(T/2 − t_su)/τ) (τ of the comparator's latch used
for the SR latch as well: an estimate). Corners without part 1's decision figures (the comparator
long form writes them) stay missing.

## Results (adc_b6, schematic, short form; docs/adc_datasheet.md has the table)

`make adc-sch` at 19:40 on 2026-12-16 (the sine bench with idle slices on the nearest active
slice's sample, a4804d0; comp_record from the comparator long form at every spec corner): with the
extracted run of build/results/adc_pex.json, 53 of the table's 113 checks pass; the other 60 stand
in spec/unmet.yaml (50 of them the extracted view: section "Extracted view" below).  On the
schematic:

| figure | typ | worst (corner) | limit | |
|---|---|---|---|---|
| DNL / INL (LSB) | 0.38 / 0.26 | 1.51 / 1.21 (ff_hot; ff_cold 0.61 / 0.67) | ≤ 0.5 | fails at ff only |
| missing codes | 0 | 2 (ff_hot) | 0 | |
| ENOB fs/43 / near fs/2 (bit) | 5.86 / 5.60 | 4.92 (ff_hot, fs/2); ss_hot 5.12, ff_cold 5.37, ss_cold 5.43 | ≥ 5.3 / ≥ 5.0 | fails at ff_hot only |
| SFDR (dBc) | 46.7 | | ≥ 40 | pass |
| power (mW) | 14.7 | 21.8 (ff_hot); ff_cold 19.6 | ≤ 20 | fails at ff_hot |
| FoM (pJ/conv-step) | 0.51 | | ≤ 1.0 | pass |
| input capacitance (pF) | 1.48 | | ≤ 2 | pass |
| latency (cycles) | 2 | | ≤ 2 | pass (every corner, 0 wrong codes in the digital bench) |
| metastability per sample | 1.8e-20 | 5.2e-8 (ss_cold; 8.9e-7 extrapolated from the ±1 mV decisions, docs/adc_comparator.md) | ≤ 1e-6 | pass at every corner |
| linearity yield (model) | 82.6 % | | ≥ 95 % | fail: samples run out of trim range |
| area adc_b4 / b5 / b6 (mm²) | 0.190 / 0.375 / 0.788 | | ≤ 0.15 (b6) | fail |

**ENOB against the static thresholds.** The same sines through the measured static thresholds
alone give ENOB 5.94 (fs/43) and 5.94 (fs/2) at typ (5.2/5.0 at ff_hot).  The per-(sample, slice)
bench gave 5.05 / 4.94 while the idle slices were all overdriven one way; with each idle slice on
the nearest active slice's sample it gives 5.86 / 5.60, against 5.38 near fs/2 from the full
per-sample converter (every slice on every sample, 64 steps, a4804d0's message): the remaining
gap to the static thresholds is the comparators' dynamic error while the input moves.

## Layout (`ixla/blocks/adc/converter_layout.py`)

* **Slice** (18 µm, the comparator's height): comparator at the left; its right-edge pins
  (TP/TN/OUTP on Metal3) come out through a jog (Metal3 → Via3 → Metal4; those above the channel
  down on Metal5); the gate row (flip-flop, ten bits, NOR2) at the top of the slice, its pins
  facing down into a channel of Metal4 tracks on the comparator's pin grid (0.45 µm). Bit lines
  and CKS reach column-wide Metal5 lines through pads; PA, PB, T leave at the right edge on Metal4.
  Mirrored neighbours merge their tap implants and n-tap Activ across the shared edge.
* **Column** (`adc_core_b<B>`, the generic tiler, one column, odd rows mirrored): ladder B and
  ladder A at the left (taps on the slice pitch), tap jogs (A: Metal2 → Metal3 to VRP; B: Metal4
  over ladder A → Metal3 to VRN), reference lines on Metal5 left of the ladders, VSS straps from
  the ladders' p-tap strips to the slices' rails, Metal3 VDD and VSS spines right of the slices,
  the predecoded lines (Metal5) that each slice's PA/PB exit reaches.
* **Top** (`adc_b<B>`): the control row mirrored under the column, its I/O facing up into a
  Metal4 jog channel from which the column's Metal5 lines drop; the encoder upright at the right
  (its row transposed, I/O facing the column) with a channel of one Metal5 track per net for the
  63 thermometer lines, CKS and D; power from the spines to the encoder's and the control row's
  rails on Metal2.

Sign-off: DRC on the kit's full deck (density aside: no fill in a cell), deep (hierarchical) LVS
against the converter's CDL. The area row (≤ 0.15 mm², adc_b6) is far off: the control row
(640 µm long) and the encoder row (1132 µm) are single rows; folding them is the first lever.

## Planted faults (tests/faults/adc.py, tests/test_faults_adc.py)
The converter carries no fault switch: each fault is a transform that a test applies to a copy of
the clean adc_b4 or adc_b6 (their GDS and CDL from the session's sign-off run) or of the slice
array's netlist, or a patch applied to a copy of `converter_layout.py`; the clean cell passes the
same check. The full list, with the other blocks' faults, is the document "Planted faults".

| fault (cell) | what is damaged | the check that catches it |
|---|---|---|
| size step (adc_b4) | the comparator's VIP input device (M1) 5 nm wider, in a copy of the CDL | LVS: that device's W alone |
| size step (adc_b6) | ladder segment S20 5 nm narrower (w 5.99 → 5.985 µm), in a copy of the CDL | LVS: that segment's w alone |
| port swap (adc_b4, adc_b6) | VIP/VIN, D0/D5 exchanged in the `.SUBCKT` line of a copy of the CDL | LVS: the interface alone (the kit's comparison passes) |
| unit count (adc_b4) | slice 8's instance removed: 14 slices drawn, the CDL says 15 | LVS (the code test too: th8 reaches no encoder input) |
| net short (adc_b4) | a Metal4 bar beside the column joining th5 and th6 | LVS |
| net open (adc_b4) | the Via4 from th9's exit to its encoder track removed | LVS, and the code test on the extracted wiring (codes 9 and 10 wrong) |
| encoder swap (adc_b4) | th3 and th12 wired to each other's encoder input (the generator patched in a copy) | LVS, and the code test (codes 3, 4, 10, 11 wrong) |
| spacing cut (adc_b4) | a 1 × 0.2 µm Metal4 stub 0.205 µm (5 nm inside M4.b) above slice 1's OUTP track | DRC: M4.b alone |
| ladder short (slice array, B = 4) | segment S4 (t3–t4) shorted by a 0 V source | static transfer with the trims at 0: raw DNL 0.98, INL 0.60 LSB (clean 0.29 / 0.40) |
| ladder segment 2× (slice array, B = 4) | segment S4 twice as long | the same: raw DNL 0.70, INL 0.99 LSB |

The two ladder faults do not reach a row of spec/adc.yaml: the DNL and INL rows are taken after
the foreground calibration, which trims the error out (the error lies inside the trim range):
measured at typ with the calibration, DNL / INL 6.5e-6 / 6.1e-6 LSB (short) and 7.1e-6 / 9.5e-6 LSB
(2×), no missing code; the test runs the raw transfer only. The requirement's cut emitter strap
does not apply: adc_b<B> holds no HBT (MOS devices and rsil resistors only).

## Not in the first converter
RC extraction and the post-layout benches came after it (the extracted view below; its checks
that fail stand in spec/unmet.yaml).  The transistor-level Monte Carlo, the B = 6 full-converter
transient through the cell's own pins, the xschem schematic and the converter's symbol, LEF and
Verilog-A views are not built (spec/unmet.yaml
lists what the briefs ask for and is not built yet).

## Extracted view (issue 13 step 3; `ixla/blocks/adc/pex.py`, `make adc-pex`, `make adc-pex-sim`)

**What the extracted slice array is.** The benches' slice array (both ladders, 63 comparators) with
post-layout leaves and the column's wiring added by hand:

| part | how | size |
|---|---|---|
| comparator `adc_comp_w6_l1` | kpex 2.5D `--mode RC` (MOS only: works without the HBT wrapper's rules), ports in the CDL's order, internal nets named from kpex's LVS cross reference (all but the latch tail `ls`); TICER reduction (`ixla.signoff.reduce` defaults) | 20 s; 65 devices (one per finger = Σ ng of the 38 schematic devices, W per connection equal), 1477 → 333 nodes, R 1836 → 384, C 5878 → 3284 |
| ladder `adc_ladder_b6_rsil_w5p99_l3_p18` | the converter's ladder (slice pitch 18 µm; `make adc-ladder` draws ladder.yaml's 10 µm leaf, another cell), drawn into build/adc/pex/cells, same extraction | 7 s; 66 rsil, 460 → 263 nodes |
| tap jogs (per slice) | by hand, converter_layout.core_cell's geometry: ITF sheet R (Metal2–5 0.088 Ω/sq, 9 Ω per via cut) and kpex's ihp-sg13g2 area/perimeter C to substrate; a wrapper subckt puts them in series with the comparator's VRP/VRN | A → VRP: Metal2 + Via2 + Metal3, 13.1 Ω, 0.66 fF; B → VRN: Via2/Via3 stack, 13.6 µm Metal4 over ladder A, Via3, Metal3: 36.2 Ω, 1.34 fF |
| reference lines | by hand, same sources; the ladder wrapper puts a line (8 π sections) at each ladder's bottom end | Metal5 0.2 µm × 1152 µm: **507 Ω**, 65 fF each; end stacks (3 single cuts) and travellers 32–37 Ω |
| VIP, VIN, CLK rails | Metal4 0.4 µm through every slice, 3.96 Ω per 18 µm slice; their C is inside the comparator's extraction | not in the transistor benches (each slice has its own input source and the ideal clock node): timing below |

The whole column (`adc_core_b6`, ~10 000 devices with the slices' gate rows) was not extracted:
from the comparator (65 devices, 20 s) and the N^1.7 growth that the LNA's extractions showed,
it would take of the order of a day (and kpex's netlist expansion was already the limit at
27 000 lines, docs/extraction.md).

**Leaf check (the comparator alone, tt / 27 °C / 1.2 V, comp_benches' benches;
`python -m ixla.blocks.adc.pex validate`).** Threshold: 14 bisections over ±100 mV, one decision per
transient from the operating point, trim code 0. Decisions: four consecutive periods at
threshold ± dv.

| | schematic | extracted, full | extracted, reduced | reduced − full |
|---|---|---|---|---|
| threshold (systematic offset) | −0.006 mV | −25.69 mV | −23.10 mV | +2.59 mV (0.17 LSB) |
| latch decision time at ±¼ LSB | 343 ps | 599 ps | 560 ps | −6.7 % |
| bits at ±¼ LSB about the threshold | 1 0 1 0 | 1 0 0 0 | 1 0 0 0 | same |
| bits at ±½ / ±1 LSB (reduced) | 1 0 1 0 / 1 0 1 0 | | 1 0 0 0 / 1 0 1 0 | |
| latch / output decision time at ±1 LSB | 298 / 419 ps | | 560 / 909 ps | |

The reduction is validated at this corner within 3 mV (0.2 LSB) on the threshold and 10 % on
the decision time; it changes neither the ports (the same `.SUBCKT` line) nor a device line.
Three findings on the extracted comparator, none of them in the schematic:

1. **Systematic offset −23 mV (1.5 LSB of B = 6).** It is the capacitance: the reduced netlist
   without its C has −0.16 mV, with its R shorted −20 mV. The routing channel (one Metal3 track
   per net) puts mirror-image nets next to different neighbours: lp–lpb 5.7 fF but ln–lnb 0.7 fF,
   OUTN–lnb 5.8 fF but OUTP–lpb 1.0 fF, fp–lpb 4.3 fF but fn–lnb 0.002 fF, CLK–OUTP 4.2 fF but
   CLK–OUTN 0 (`offset_sources()` lists them). The trim (±31 codes of ~2.5 mV) can take it, at the
   cost of ~9 of its codes in every slice. Fix in comparator_layout: a mirror-symmetric track order
   for the pairs (fn/fp, lp/ln, lpb/lnb, OUTP/OUTN) or grounded tracks between them.
2. **A history-dependent threshold:** after a 0 decision the next decision at threshold + ½ LSB is
   still 0 (the schematic alternates right at ±¼ LSB); at ±1 LSB it is right. The static and sine
   benches start each decision from the operating point and do not see this memory.
3. **Slower:** the latch resolves in 1.6–1.9× the schematic's time, the SR output in 2.2×
   (909 ps of the 1 ns evaluation half period at ±1 LSB): the latch and output nets carry
   14–18 fF of wiring each.

**Ladder tap error (DC, both ladders as the benches drive them, `python -m ixla.blocks.adc.pex
taps`).** The slice's reference is ta_k − tb_k. Each ladder's bottom end hangs on a 507 Ω Metal5
line (the VRP and VRN pins sit at the column's top; ladder A's VRN end and ladder B's VRP end
are 1152 µm away) while the ladder itself is 320 Ω:

| corner | schematic ta_1 − tb_1 … ta_63 − tb_63 | extracted | step (LSB of 15.6 mV) sch / pex | tap error max / at mid-scale |
|---|---|---|---|---|
| typ | −0.456 … +0.456 V | +0.064 … +0.440 V | 0.94 / 0.39 | 33.3 / 16.1 LSB |
| ss_cold / ff_cold | | | 0.93 / 0.36, 0.92 / 0.33 | 34.5, 36.1 LSB |
| ss_hot / ff_hot | | | 0.96 / 0.46, 0.95 / 0.42 | 29.5, 31.7 LSB |

The error is linear in k (a gain of 0.41 and an offset of +16 LSB; no non-linearity), but it
leaves the converter a differential range of +0.06 … +0.44 V: the lower half of the codes lies
outside the input range and beyond the static search's ±12 LSB bracket. Fix (converter_layout,
not done here): the lines must hold their drop to a fraction of an LSB at the ladder current
(~1.5 mA): ≤ 2.5 Ω for ¼ LSB, i.e. TopMetal1 (0.018 Ω/sq) ≥ 8 µm wide or Metal5 ≥ 40 µm; or
the pins at both ends of the column.

**Clock skew and input-line delay along the column** (`column_timing()`, Elmore for the clock,
the exact phasor of the lumped line at the near-Nyquist tone for the input; loads per slice from
the extracted run where it exists, else the schematic's). CKC enters at slice 1 (from the control
row below the column), VIP and VIN at slice 63 (pins at the column's top): the two delays grow in
opposite directions.

| per-slice load | clock skew slice 1 → 63 (Elmore) | input delay spread (phasor at 242 MHz; Elmore) | input gain across the column | sampling-time spread Δ_k p-p | ENOB near fs/2, behavioural (no skew → skew) |
|---|---|---|---|---|---|
| schematic loads (c_clk_eq/63 = 12.96 fF; 2 Cin/63 = 46.9 fF per side) | 100 ps | 345 ps (363 ps) | 0.877 … 0.963 | 445 ps | 5.94 → 2.18 bit (clock alone: 4.45) |
| + the extracted comparator's wiring on CLK (20.1 fF) and VIP/VIN (6.8/9.1 fF) | 255 ps | 397 ps (424 ps) | 0.842 … 0.953 | 652 ps | 5.94 → 1.64 bit (clock alone: 3.02) |
| **extracted**: c_clk_eq of the extracted slice array at typ (2.252 pF / 63 = 35.7 fF); input: the extracted slice array's Cin, 1.725 pF → 54.8 fF per side | **276 ps** | 397 ps (424 ps) | 0.842 … 0.953 | **673 ps** | 5.94 → **1.59 bit** (clock alone: 2.89) |

(Rail R 3.96 Ω per slice, 250 Ω over the column; input source 25 Ω per side as in the benches.
The behavioural ENOB (`skew_enob()`) decides the short form's 64-sample near-Nyquist sine with ideal
comparators at the typical schematic thresholds, slice k seeing the tone Δ_k late and scaled by its
line gain: the column's timing alone.) At fs/2 the −0.5 dBFS sine crosses one (measured) LSB in ~22 ps;
the column spreads its sampling instants over ~30 of those. This is the largest error of the
extracted converter after the reference lines, and the slice-array benches cannot show it (each
slice has its own source and the one ideal clock node). Fix (converter_layout, not done here): feed
CKC and VIP/VIN from the same end or the column's middle, on wide top metal (TopMetal1
0.018 Ω/sq; 8 µm wide → 2.6 Ω over the column instead of 250 Ω), or an H-tree for the clock.

**The table's benches on the extracted slice array** (`make adc-pex-sim`: `adc_benches.characterize(
view='pex')`, the same short form; schematic figures from the schematic short form of the same
code). The extracted slice array runs under KLU (`.options klu` in its netlist), several times
faster than Sparse 1.3 on its ~21 000-node matrix: a static deck takes ~20 min on one core
(schematic: ~5 min).  Every corner runs to its end: no figure depends on a time limit.

| figure | typ: sch | typ: pex | ff_hot: sch | ff_hot: pex | ss_cold: sch | ss_cold: pex |
|---|---|---|---|---|---|---|
| DNL / INL (LSB, endpoint fit) | 0.38 / 0.26 | **0.77 / 0.75** | 1.51 / 1.21 | **1.43 / 1.02** | 0.10 / 0.26 | **0.92 / 1.18** |
| missing codes | 0 | 0 | 2 | 1 | 0 | 0 |
| transitions at the bracket edge → sample-rate row | 0 → 500 MS/s | **9 → 0** | → 0 | **4 → 0** | 0 → 500 | **35 → 0** |
| slices at the trim range's end (±31) | 0 | **26** | 0 | **21** | 0 | 0 |
| gain (fitted LSB against the ideal) | −35 % | −53 % | −37 % | −52 % | −33 % | −47 % |
| analog power (comparators, ladders, references) | 12.5 mW | 15.3 mW | 18.9 mW | 23.1 mW | 8.7 mW | 9.4 mW |
| clock charge per period / VDD (c_clk_eq) | 0.816 pF | 2.252 pF (×2.76) | 0.859 pF | 2.296 pF | 0.773 pF | 2.172 pF |

The whole short form at typ (static 1252 s, sines + Cin + digital 1405 s; schematic → extracted):

| figure | schematic | extracted | limit |
|---|---|---|---|
| ENOB near fs/2 (64 samples, 31 cycles) | 5.60 bit | **3.24 bit** | ≥ 5.0 |
| ENOB fs/43 / SFDR | 5.86 bit / 46.7 dBc | **4.45 bit / 34.0 dBc** | ≥ 5.3 / ≥ 40 |
| ENOB near fs/2 with 1 ps jitter | 5.60 bit | 3.23 bit | |
| power (analog + digital) | 14.7 mW (12.5 + 2.1) | 18.5 mW (15.2 + 3.2) | ≤ 20 |
| FoM | 0.51 pJ | **1.69 pJ** | ≤ 1.0 |
| input capacitance | 1.48 pF | 1.73 pF | ≤ 2 |
| latency, digital mismatches | 2, 0 | 2, 0 | ≤ 2 |
| linearity yield (model, extracted codes) | 81.8 % | **0 %** | ≥ 95 % |

The ENOB figures carry the clipped transitions of the static stage (the reference lines); the
column's skew is not in them (the behavioural estimate above: 1.6 bit). The measured Cin
(1.73 pF, 54.8 fF per side and slice) is the input load used in the timing table's last row.

ff_cold (static only, 703 s), schematic → extracted: DNL 0.61 → **1.22**, INL 0.67 → **1.12** LSB,
missing codes 0 → **3**, bracket-edge transitions 0 → 9 (sample-rate row 500 → 0), slices at the
trim range's end 0 → 36, analog power 16.9 → 20.7 mW, c_clk_eq 0.860 → 2.312 pF.

ss_hot (static only, 520 s): DNL 0.28 → **1.06**, INL 0.27 → **0.87** LSB, missing codes 0 → **1**,
bracket-edge transitions 0 → 49, slices at the trim range's end 0 → 62, analog power 9.2 → 10.7 mW,
c_clk_eq 0.777 → 2.214 pF. sf and fs were not run (the run was stopped at the session's end).

(ss_cold took 911 s. These figures were reduced before an undecided transition was reported as
such: where transitions sit at the bracket edge, the DNL, INL and missing codes above are of
clipped levels and only the sample-rate row's 0 flagged them. The static search now reports such
a corner's DNL, INL, missing codes, sample rate and resolution as not measured, each judged FAIL.)

What these mean: the raw-threshold search brackets ±12 LSB about the ideal transitions, and the
reference lines put the lower ~20 slices' references above their bracket (raw thresholds of
slices 1–20 all at the bracket's lower end at ff_hot); the calibration then fits its target line
through clipped values and a third of the slices run out of trim. The DNL/INL above are of
these clipped transitions, not a linearity of the design; the deciding figure is the tap error
(DC, above). The diagnostic run with the leaves and tap jogs but ideal reference lines
(`static-leaves`) stopped in ngspice ("timestep too small ... node vrp" under KLU) and is not in
these figures.

**Left open (extracted view).** The whole short form ran at every corner on 2026-12-17 (`make
adc-pex-sim` to its end; spec/unmet.yaml holds its failures with their values).  The extracted
comparator's p_meta stays unmeasured for a reason of method, not of time: its decision deck
(`make adc-pex-meta`, every corner) puts the small inputs (1 mV … 10 µV) about 0 V, which misses
this comparator's threshold (−23 mV systematic offset, a history effect), so its decision time
does not grow as the input shrinks (τ_in −0.5 … −1.6 ps) and no metastable decision is seen.
Centring those inputs on the threshold found after each preceding decision is the next step.
The fixes named above (reference lines, clock and
input distribution, the comparator's channel symmetry) are layout work in converter_layout.py
and comparator_layout.py, outside this step; re-run `make adc-pex adc-pex-sim` after them.
