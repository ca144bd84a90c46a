# Flash ADC: hand analysis of the specification table (issue 12 milestone)

The table is `spec/adc.yaml`; part 2 (issue 13) checks it on the assembled converter `adc_b6`
(B = 4 and 5 by parameter). Every row keeps the brief's limit: none is revised. Each estimate
below is built by hand from the leaf cells' *measured* figures (docs/adc_comparator.md,
docs/adc_ladder_encoder.md; commands there), so part 2 has a number to compare against.

Conditions: 1.2 V CMOS (sg13_lv_nmos/pmos), fs = 500 MS/s, 1.0 Vpp differential full scale at a
0.6 V common mode; VRP = 0.85 V, VRN = 0.35 V, one ladder, slice k compares (VIP − VIN) with
t_k − t_(64−k): LSB = 1.0 V / 64 = **15.6 mV** differential. Corners: mos tt/ss/ff/sf/fs with the
matching resistor and capacitor corners, −40/27/125 °C, supply 1.2 V ± 10 % (seven named corners
in the spec: typ, ss_cold, ss_hot, ff_cold, ff_hot, sf, fs).

## Architecture the numbers assume
* 63 **double-tail differential-difference comparators** (`adc_comp_w6_l1`, 18 µm × 81.5 µm), each
  with a 5-bit-per-side capacitive **offset trim** loaded by **foreground calibration**: plain
  sizing cannot meet the offset the yield needs within the 2 pF input capacitance (below).
* One **rsil ladder** of 64 × 2.5 Ω (160 Ω), dummies at both ends. Planned floor plan for part 2:
  the ladder folded in a U so that row k carries t_k and t_(64−k) side by side, with comparators k and
  64 − k on either side (both use that tap pair, with the roles swapped): 32 rows × 18 µm.
* **Bubble correction** (3-input majority) and a thermometer → Gray → binary gate tree with a
  register per bit (`adc_enc_b6`); clock tree of own inverters.
* Trim storage: 10 bits per comparator, loaded serially (scan chain) — to be designed in part 2.

## Offset, noise and the linearity yield
The yield row asks P(|DNL| ≤ 0.5 and |INL| ≤ 0.5 LSB) ≥ 95 % over the 63 transitions. With
independent Gaussian transition errors of σ (endpoint fit), a numeric Monte Carlo of 10⁵
converters (`comp_benches.linearity_yield`) gives **σ ≤ 0.104 LSB = 1.63 mV** for 95 %
(0.10 LSB → 97 %; "3σ < 0.5 LSB", σ = 0.167 LSB, gives only ≈ 10 %: DNL takes the difference of
two neighbours, √2 σ, 62 times).

Kit mismatch (sg13g2_moslv_mismatch.lib, read from the installed cards): σ(VT) = A/√(W·L) with
**A = 3.9 mV·µm (lv nmos), 2.2 mV·µm (lv pmos)**.

| contribution | σ (mV) | σ (LSB) | source |
|---|---|---|---|
| comparator offset, raw (6/1 µm inputs, fast latch) | ≈ 11–18 | 0.7–1.2 | MC, 20 runs tt: 11.2 mV |
| comparator offset after calibration | 0.5–1.1 | 0.03–0.07 | MC calibrated: 0.74 mV tt |
| comparator input-referred noise | 0.32–0.42 | 0.02–0.027 | LTV integral of the input devices' noise |
| ladder resistor mismatch on a threshold | 0.05 | 0.0035 | MC 200 runs, B = 6 |
| ladder kickback left at the next edge (differential) | < 0.4 (systematic, calibrated) | < 0.03 | ladder kick bench |
| **total, calibrated** | **≤ 1.2** | **≤ 0.08** | RSS |

At σ ≈ 0.08 LSB the yield is ≈ 99.9 %; the worst case (1.1 mV + noise) stays below 0.104 LSB.
Without calibration (σ ≈ 0.75 LSB) the yield is 0 % for B = 6. Meeting 1.63 mV by sizing alone
needs W·L ≈ 29 µm² per input device (**7.6 pF** input capacitance, 3.8× the 2 pF row) and
15–40 µm² latch devices (regeneration misses half a period at the slow corner): calibration it is.

**DNL/INL rows** (every corner, after calibration at that corner): expected max |DNL| and |INL|
≈ 3.5 σ ≈ 0.2–0.3 LSB. Missing codes: none (σ ≪ 0.5 LSB).

## Dynamic figures
**ENOB at low frequency** (typ): quantisation plus the static errors above and noise,
SNDR = 6.02·6 + 1.76 − 10 log10(1 + 12·σ²_LSB) ≈ 37.9 − 0.3 = 37.6 dB → **ENOB ≈ 5.95 bit**
(limit 5.3).

**ENOB near Nyquist** (every corner): a flash converter without track-and-hold samples at each
comparator's decision instant. At f_in ≈ fs/2 = 250 MHz and 0.5 V amplitude the input slews
2π·250 MHz·0.5 V = 0.79 mV/ps, 0.05 LSB/ps:
* random clock jitter σ_j: SNR_j = −20 log10(2π f σ_j) = 56 dB at 1 ps (negligible), 42 dB at 5 ps;
* clock **skew** between the 63 comparators acts as a fixed, code-dependent timing error:
  < 0.25 LSB at the steepest slope needs **skew ≤ 5 ps** across the column (balanced H-tree /
  spine; part 2 reports the extracted skew);
* the comparators' integration window (≈ 100–300 ps of the first stage) is common to all slices
  and only delays the sample; its input-dependent part (the decision time varies with the
  overdrive: t_latch 0.34–0.54 ns between ¼ LSB and 10 µV at tt) acts like skew for small
  overdrives, bounded by τ·ln(ratio).
Estimate with 5 ps skew and 1 ps jitter: ENOB ≈ 5.6 bit (limit 5.0).

**SFDR** (typ, low frequency): set by the INL pattern; with random calibrated residuals of
0.08 LSB the spurs sit ≈ 20 log10(2^6 / (0.08·√(63/2))) ≈ 48 dBc (limit 40).

## Power, figure of merit, input capacitance
| part | typ (1.2 V, 27 °C) | worst | source |
|---|---|---|---|
| 63 comparators (energy per conversion 0.39 pJ each incl. SR latch) | 12.3 mW | ≈ 15 mW (ff, 1.32 V) | power bench: 0.196 mW each at tt |
| ladder (0.5 V across 160 Ω, from 1.2 V drivers) | 3.5 mW | 4.8 mW (res_bcs, −40 °C) | ladder doc |
| encoder (registered, B = 6) | 0.36 mW | 0.45 mW | encoder functional bench |
| clock distribution (63 × 4.9 fJ into CLK + buffers ≈ 3× that) | ≈ 0.6 mW | 0.8 mW | comparator e_clk |
| trim storage (static CMOS, idle after calibration) | ≈ 0 | leakage | — |
| **total** | **≈ 16.8 mW** | **≈ 21 mW (ff, 1.32 V, −40 °C)** | |

The power row (≤ 20 mW every corner) is **at risk at ff/1.32 V**: the ladder's share at the
low-R corner and the comparators' CV² at 1.32 V. Levers for part 2: halve the reference-input
capacitance per tap (the ladder R may then double), clock the encoder registers only.
Stretch (≤ 10 mW): not reachable with this comparator (12.3 mW alone).

**FoM** = P / (2^ENOB · fs) = 16.8 mW / (2^5.95 · 500 MS/s) ≈ **0.54 pJ/conv-step** (limit 1.0;
the best published 130 nm flash ≈ 0.57; stretch 0.25 not reachable at 12 mW of comparators).

**Input capacitance** (differential, typ): 63 × 25 fF (measured per comparator) = 1.59 pF plus
the VIP/VIN rails along the 0.6 mm column (≈ 0.1–0.2 pF) ≈ **1.75 pF** (limit 2.0; margin
thin: part 2 measures it on the extracted converter).

## Latency and metastability
**Latency**: the comparators decide during CLK high and the SR latch holds through CLK low; the
encoder registers capture at the next rising edge: **1 cycle** (2 with an output register);
limit 2.

**Metastability** (per sample, input uniform over full scale): P = 2·dv_meta/LSB with dv_meta the
input still unresolved after the available regeneration time. Measured τ = 33 ps (tt) → P ≈ 2e-9;
at **ss, −40 °C, 1.08 V τ = 111 ps → P ≈ 1.7e-4, far above 1e-6**. This row is **not met by the
leaf** at the slow-cold corner. Levers: give the latch the full period (register the comparator
output on the falling edge / add a second latch stage: each extra T/2 multiplies P by
e^(−T/(2τ)) = e^(−9) ≈ 1.2e-4 → ≈ 2e-8), or a stronger latch (more power). Part 2 must take one.

## Area
| part | area | |
|---|---|---|
| 63 comparators, 18 × 81.5 µm | 0.092 mm² | measured cell |
| ladder, folded, 2 × 33 × 18 µm rows × ≈ 15 µm | 0.018 mm² | |
| encoder B = 6 (one row 1132 × 18.5 µm; folded in part 2) | 0.021 mm² | measured cell |
| trim storage, 630 bits as master-slave flip-flops (172 µm² each) | 0.108 mm² | dff cell |
| clock tree, routing | ≈ 0.01 mm² | |
| **total** | **≈ 0.25 mm²** | limit 0.15 |

The **area row is at risk** for the calibration storage: with flip-flops it alone is 0.108 mm².
Part 2 options: latch-based storage (≈ ½ of a flip-flop per bit), signed 6-bit storage decoded to
the 10 trim lines (6 bits per slice), or fewer bits (4 per side covers ±2.2 σ only at ss — not
enough). With 6 latch bits per slice (≈ 60 µm² each): 0.023 mm² → total ≈ 0.17 mm², still above
0.15 by ≈ 0.02 mm², which the comparator layout (81.5 µm wide; 40 % routing channel) would have
to give back. No limit is revised; what part 2 cannot meet goes into spec/unmet.yaml.

## Summary against the table
| row | limit (brief) | hand estimate | status before part 2 |
|---|---|---|---|
| resolution | 6 bit | 6 | by construction |
| sample rate | ≥ 500 MS/s | comparator t_out 0.64 ns (ss, −40 °C) + encoder 1.04 ns (ss, 125 °C) in 2 ns | margin |
| ENOB low f | ≥ 5.3 | 5.95 | margin |
| ENOB Nyquist | ≥ 5.0 | ≈ 5.6 with skew ≤ 5 ps | needs a balanced clock tree |
| SFDR | ≥ 40 dBc | ≈ 48 dBc | margin |
| DNL, INL | ≤ 0.5 LSB | ≈ 0.2–0.3 after calibration | needs calibration |
| missing codes | 0 | 0 | |
| linearity yield | ≥ 95 % | ≈ 99.9 % calibrated, 0 % raw | needs calibration |
| power | ≤ 20 mW | 16.8 typ, ≈ 21 worst | **at risk (ff, 1.32 V)** |
| FoM | ≤ 1.0 pJ | 0.54 | margin |
| input capacitance | ≤ 2 pF | ≈ 1.75 | thin |
| latency | ≤ 2 | 1 | margin |
| metastability | ≤ 1e-6 | 1.7e-4 at ss/−40 °C/1.08 V | **not met by the leaf** |
| area | ≤ 0.15 mm² | ≈ 0.17–0.25 | **at risk (trim storage)** |

Stretch column (brief's aim): 1 GS/s (encoder needs pipelining, ladder R halved: +3.5 mW),
ENOB ≥ 5.5 (estimate 5.6–5.95: reachable), ≤ 10 mW (no: comparators 12.3 mW), ≤ 0.25 pJ/conv-step
(no: 0.54), ≤ 0.05 mm² (no: ≈ 0.2).
