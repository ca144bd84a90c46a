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
hold 10 bits per slice. The store chosen (by the previous helper, kept after review) is a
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
   (endpoint fit), missing codes;
5. analog power over clock periods at fs.

Calibrating to the *ideal* thresholds (the previous helper's version) ran out of trim range at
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
≈ 4 CPU-min per sample, 200 samples are ≈ 13 CPU-hours, not run in this session.

**Metastability.** From part 1's measured regeneration (dv_meta at the end of the comparator's
evaluation, T/2): the SR latch holds the state through reset and the slice's flip-flop samples
it T/2 later, so the residual shrinks by exp(−(T/2 − t_su)/τ) (τ of the comparator's latch used
for the SR latch as well: an estimate). Corners without part 1's decision figures (the comparator
long form writes them) stay missing.

## Results (adc_b6, schematic, short form; docs/adc_datasheet.md has the table)

35 of the table's 113 checks pass; the other 78 stand in spec/unmet.yaml with their values (49 of
them are the extracted view, not run). On the schematic:

| figure | typ | worst (corner) | limit | |
|---|---|---|---|---|
| DNL / INL (LSB) | 0.38 / 0.26 | 1.51 / 1.21 (ff_hot; ff_cold 0.61 / 0.67) | ≤ 0.5 | fails at ff only |
| missing codes | 0 | 2 (ff_hot) | 0 | |
| ENOB fs/43 / near fs/2 (bit) | 5.05 / 4.94 | 4.02 (ss_cold, fs/2) | ≥ 5.3 / ≥ 5.0 | fail (below) |
| SFDR (dBc) | 39.99 | | ≥ 40 | fails by 0.01 dB |
| power (mW) | 14.7 (12.5 analog + 2.2 digital) | 21.8 (ff_hot) | ≤ 20 | fails at ff_hot |
| FoM (pJ/conv-step) | 0.88 | | ≤ 1.0 | pass |
| input capacitance (pF) | 1.48 | | ≤ 2 | pass |
| latency (cycles) | 2 | | ≤ 2 | pass (every corner, 0 wrong codes in the digital bench) |
| metastability per sample | 1.8e-20 | 5.2e-8 (ss_cold) | ≤ 1e-6 | pass where part 1 has figures (tt, ss_cold) |
| linearity yield (model) | 81.8 % | | ≥ 95 % | fail: 8 % of samples run out of trim range |
| area adc_b4 / b5 / b6 (mm²) | 0.190 / 0.375 / 0.788 | | ≤ 0.15 (b6) | fail |

**ENOB against the static thresholds.** The same sines through the measured static thresholds
alone give ENOB 5.94 (fs/43) and 5.94 (fs/2) at typ (5.2/5.0 at ff_hot); the transistor-level
per-(sample, slice) bench gives 5.05 / 4.94. Either the comparators' decisions while the input
moves differ from their static thresholds by ~½ LSB (aperture, kickback through the taps), or the
bench's idle slices (all given a large overdrive of one sign, unlike a real code where the slices
below the input decide 1 and those above 0) load the ladder differently from the converter. The
deciding run is the full per-sample converter (every slice on every sample; `sine_plan(...,
margin_lsb=64)`, 64 steps); it was started in this session (build/adc/fullsine.py) and its
result, if any, is in the report, not in this table.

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

## Planted faults (`ixla/blocks/adc/faults.py`, tests/test_adc_faults.py)
ladder segment shorted → DNL/INL (static bench, B = 4); comparator input pair 1 µm wider in the
CDL → LVS of the slice; two encoder inputs swapped in the layout (adc_b4) → LVS and the
functional code test on the extracted connectivity; a Metal4 stub 0.1 µm from a channel track in
the slice → DRC.

## Not done in this session
RC extraction and the post-layout benches (issue step 3; the extracted view's checks stay in
spec/unmet.yaml as missing), the transistor-level Monte Carlo, the B = 6 full-converter transient,
the xschem testbench, the symbol/LEF views of adc_b<B>.
