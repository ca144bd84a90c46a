# LNA generator: from a receiver's requirement to a signed-off LNA (issue 14)

```
ixla lna --spec spec/<chip>.yaml [--form short|long] [--search] [--budget 16] [--out DIR]
make lna SPEC=<chip>          # the same; make lna-chips: every chip (part of `make`)
```

A chip's table is an ordinary spec (`spec/<chip>.yaml`, validated by ixla/check/spec.py) with
`family: lna`, so the checker, the unmet list and the datasheet treat it like any block; the
code is ixla/blocks/lna/ (generator.py, chip.py, design_note.py).  Outputs: the design record
`ixla/blocks/lna/designs/<chip>.yaml` (committed), the note `docs/<chip>_design.md`, results
`build/results/<chip>_{sch,pex,layout,iref_sch,gen}.json`, the cell `build/cells/<chip>_n<N>/`
(GDS, SPICE, CDL, layout CDL, extracted and reduced netlists, symbol, LEF) and the datasheet the
spec names.  Exit 0 when every row is met or listed in spec/unmet.yaml, 1 otherwise (each row
not met printed with its best figure), 2 on a requirement no sizing can meet.

## The rows the generator designs to
`gain_s21` (min of S21 in band), `nf_typ`, `nf_all` (max NF, T0-referred `.noise`),
`supply_current` (VCC + IREF, every corner), `supply_v` (the supply the chip gives: max of the
benches' nominal VCC), `area` (layout bbox), `s11`, `stability` (μ), `vce_max`; optional
`p1db_in`.  A missing row is one line naming it.  The P1dB tone is 2 GHz when the band holds it
(the LNA table's frequency), else the band's centre; Monte Carlo reads NF at that tone ± 50 MHz.

## Refusals (step 1; analytic, nothing simulated or written)
* **band**: `band_hz` missing or not f_lo < f_hi (the spec loader), or outside 0.1–10 GHz.
* **supply**: the load RC drops about the same voltage at the lowest and the highest supply
  corner; it must leave 2 × 0.4 V across the cascode at the lowest and at most 2 × vce_max at the
  highest, so the corners' spread (VCC × (max − min supply factor)) must fit in
  2 × (vce_max − 0.4 V): 11 V at ±10 % and 1.5 V.  Also 1.6 V ≤ VCC·min (bias stack) and
  VCC ≤ 3.3 V (the lv-nmos mirror's resistor rule).
* **current**: resistive shunt feedback adds at least 1/(1.92 (1 + gm Z0)) to F − 1 even with a
  noiseless array (its noise current against the source, RL′ < 50 Ω, Rin up to 1.92 × the source
  within S11 ≤ −10 dB), gm ≤ IC/VT; if that alone exceeds nf_typ the current is refused and the
  least current named.  Gain: GT < (gm_hot Z0)² × 12 (step-up of a lossless input network).

## Sizing by the DC-based noise method (step 2)
IC = (budget × 0.96 − bias branches)/1.10 (the fast corner's rise).  For N = 8…128 (steps of
8) the method's unit table at f_hi (ixla.device.sizing: eqs. (1)–(2), N parallel units) gives
Fmin, Rn, Yopt at IC/N per unit; a hand model of the shunt-feedback cascode adds
F_RF = Rs/RF (1 + 1/Av)², F_RB = Rs/RB, F_RC = 1/(gm² RC Rs) at the source the match presents
(Rs = Rin/1.5, Rin = (RF + RL′)/(1 + gm RL′)), and the gain GT = Av² Rin/Z0 (1 − Γ²) at the
hottest corner (gm × 0.93 × T/T_hot).  Over an RF grid and loads up to the headroom's
(RC·IC ≤ 0.9 VCC − 0.95 V) it keeps, per N, the least hand NF with GT_hot ≥ gain + 0.5 dB, Rin
within the step-up the band allows (1.9 × (1.4/fbw)^1.3 × Z0, ≤ 12 Z0) and, where possible, the
P1dB row (hand: input swing 0.92 VT (1 + gm rE/N) at Rin, calibrated on lna_n64's −21.1 dBm).
Then the area row on the generator's own layouts: the largest N that fits (bisection over N),
or the smaller N within 0.01 dB.

Rules for the values not searched (docs/lna_design.md's lna_n64 at 0.5 GHz as the anchor):
CF = 5/(ω_lo RF); COUT ≈ 70 Ω at f_lo (1–4 pF); CD = 2 pF, CB = 1 pF scaled by 0.5 GHz/f_lo
(≥ 0.5 pF); cascode NC = N/8; cascode divider 20 kΩ (rppd pieces fit the device row) set for
equal VCE of Q1/Q2; RM2 for ~1 V across MN2; RB 7 kΩ rhigh; mirror as lna_n64.

## Bias (step 4) and search (step 3)
The operating-point bench at every corner trims IC until the worst supply current sits 4 % under
the row and moves the cascode base until Q1 and Q2 share the headroom at the corner with the
least (≤ 3 rounds; again for the chosen candidate).  The search is a bounded coordinate search
(at most 16 simulations, a line per step): moves RF ×1.25/×0.8, NC ×1.5/×0.67, COUT ×0.7/×1.4,
N ± 8, RC ×0.8/×1.2; first improvement, the last successful move first.  Each candidate: the
cell's two-port (DC block at IN) and operating point at every corner, the external match fitted
on it (ixla/blocks/lna/match.py: cascade with the ideal ladder, exact; SLSQP minimax of the typ
NF with S11 ≤ −10.5 dB and S21 ≥ gain + 0.8 dB at every corner, then −10.3/+0.5, else the least
shortfall), the layout's area.  Order: the least total shortfall against the rows (S11 and gain
with 0.3/0.5 dB to spare for the extraction), then the least NF typ.  With a P1dB row the
transient runs on the hand point (to calibrate the hand estimate the neighbours carry) and on
each round's leader -- when the hand model finds some N, RF, RC meeting P1dB (with 1 dB to
spare), NF typ and the hot gain together.  Otherwise P1dB and NF (or gain) pull Rin in opposite
directions: the input swing at compression is ~0.92 VT (1 + gm rE/N) at Rin, so the input P1dB
falls as Rin rises, while the feedback's noise share and the gain want Rin high.  Then P1dB does
not steer the search and no transient runs in it (the hand estimate, calibrated on lna_n64, only
breaks ties among candidates meeting every other row); the sign-off measures the chosen design's
P1dB and reports it (GNSS, 2.4 GHz, the user table of the tests).

## Layout and sign-off (steps 5–6)
The whole cell (ixla/blocks/lna/layout.py, a function of LnaParams), kit DRC (full deck, no
density) and LVS, RC extraction (kpex 2.5D) and TICER reduction, then the match refitted on the
schematic and the extracted cell together (every corner of both; relaxations as above, else the
least worst shortfall).  When only the least-shortfall ladder exists, a post-layout search over
RF, RC and COUT (each candidate's extraction estimated as its schematic plus the measured
extracted − schematic shift, at most 6 candidates; the first that meets every row with the
margins ends it) may choose new values; the cell is then drawn, checked, extracted and refitted
once more.  Every bench at every corner on both netlists (Monte Carlo included),
the IREF sweep, the pre/post report, symbol and LEF, the checker over the table, the datasheet.

Not in the chips' flow (lna_n64 has them): the filled-tile density DRC, the Verilog-A model, the
xschem testbench.

## The three chips (2026-12-16, short form)
`make lna SPEC=<chip>`; figures from build/results/<chip>_{sch,pex,layout}.json (the datasheets
docs/<chip>_datasheet.md give every row; the design notes docs/<chip>_design.md the hand figures
beside the simulated ones).  Worst over the band and the corners unless marked typ.

| chip | N, IC, RF, RC | checks | NF typ sch/pex (dB) | NF worst pex | S21 worst pex | S11 worst sch/pex | I worst (mA) | area (mm²) | iP1dB typ sch/pex (dBm) | not met (spec/unmet.yaml) |
|---|---|---|---|---|---|---|---|---|---|---|
| lna_wb (0.5–3 GHz, ≤ 10 mA) | 64, 8.61 mA, 1220 Ω, 160 Ω | 43/43 | 0.846 / 0.868 | 1.386 | 16.93 | −10.31 / −10.29 | 9.60 | 0.0280 | −23.1 / −23.3 | — |
| lna_gnss (1.15–1.61 GHz, ≤ 4 mA) | 56, 3.08 mA, 2620 Ω, 430 Ω | 37/43 | 0.880 / 0.860 | 1.314 | 18.16 | −8.86 / −8.89 | 3.86 | 0.0265 | −25.4 / −25.8 | S11 (sch slow, fast; pex slow), μ 0.926 (pex fast), P1dB |
| lna_2g4 (2.3–2.7 GHz, ≤ 6 mA) | 48, 4.92 mA, 900 Ω, 280 Ω | 41/43 | 0.970 / 0.992 | 1.578 | 16.06 | −10.50 / −10.50 | 5.82 | 0.0225 | −22.9 / −23.2 | P1dB (≥ −20 dBm) |

Why the rows stand unmet (each with its plan in spec/unmet.yaml):
* **P1dB against NF** (lna_2g4, lna_gnss): the input swing at compression is ~0.92 VT (1 + gm rE/N)
  at the input resistance Rin, so the input P1dB falls as Rin rises; the feedback's noise share
  and the hot-corner gain want Rin high.  At 6 mA and NF ≤ 1.1 dB the hand model finds no N, RF,
  RC within 1 dB of −20 dBm (best −24 dBm); measured −22.9 dBm.  A series-feedback
  (emitter-degenerated) input is outside this generator's topology.
* **GNSS S11**: NF typ 0.9 dB at 4 mA needs RF 2.6 kΩ, so Rin is ~4× the source and the
  six-element step-up ladder is narrow: one stated ladder does not hold S11 over 1.15–1.61 GHz at
  the slow and fast corners on both netlists (the refit returns its least worst shortfall,
  −8.9 dB; the post-layout search over RF, RC, COUT found no candidate meeting every row).
* **GNSS μ at fast, extracted (0.926)**: the search does not evaluate stability; the schematic
  has μ 1.047 there.  Planned: μ of each candidate in the search and in the post-layout estimate.

### lna_wb against the hand-set lna_n64 (docs/datasheet.md), row by row
Schematic / extracted, worst corner unless typ.

| row | limit | lna_n64 | lna_wb | |
|---|---|---|---|---|
| gain S21 (slow) | ≥ 15 dB | 16.18 / 15.90 | 17.16 / 16.93 | better |
| NF typ | ≤ 1.0 dB | 0.912 / 0.946 | 0.846 / 0.868 | better |
| NF all corners (slow) | ≤ 1.8 dB | 1.405 / 1.477 | 1.321 / 1.386 | better |
| area | ≤ 0.030 mm² | 0.02898 | 0.02803 | better |
| stability μ | ≥ 1 | 1.043 / 1.043 | 1.044 / 1.044 | equal |
| breakdown VCE | ≤ 1.5 V | 0.992 / 0.990 | 0.980 / 0.982 | equal |
| supply current (fast) | ≤ 10 mA | 9.05 / 9.01 | 9.60 / 9.58 | worse (uses the budget to 4 %) |
| S11 | ≤ −10 dB | −10.52 / −10.50 | −10.31 / −10.29 | worse by 0.2 dB |
| input P1dB typ | ≥ −25 dBm | −21.1 / −20.6 | −23.1 / −23.3 | worse by 2–2.7 dB |

Every row passes with both designs.  The generator's design is better on the rows it optimises
(NF, gain, area) and spends the margins it does not rank on: it trims IC to 96 % of the current
budget at the worst corner (lna_n64 sits at 90 %), designs S11 to −10.3 dB on the estimate, and
ranks P1dB only among candidates that meet every other row.  So "at least as good as lna_n64"
holds for NF, gain, area, μ and VCE, not for the current, S11 and P1dB margins.

## Tests (tests/test_lna_generator.py)
* `lna_2g4` end to end from its committed record (copied into a temporary folder, its own build
  folder, no datasheet): reused, not searched; DRC 0, LVS match; the checker's failing checks are
  exactly its spec/unmet.yaml entries.  `lna_wb` and `lna_gnss` are checked the same way only when
  `make lna-chips` left results in build/results that answer the committed table and record
  (digests in `<chip>_gen.json`), come from this generator version in the short form and are newer
  than the LNA code and benches (`fresh_results`, the documented rule).  On a clean checkout (CI)
  they are not signed off by the test suite: their sign-off and the strict check of their unmet
  entries are the main job's (`make` runs `make lna-chips`, then `make check`), and the test run's
  summary names them.  Four chip sign-offs (tens of CPU-minutes each) do not fit CI's budget.
* The user table tests/cases/lna_user.yaml (two corners, area ≤ 0.016 mm², so N = 16) from
  scratch with a search budget of 2, started beside lna_2g4: bounded search with a line per
  candidate, DRC/LVS clean, all 31 checks pass, the record and note written to `--out`.
* Refusals (one line, exit 2, nothing written): an empty band, 0.2 mA against NF 0.9 dB, 12 V
  against VCE 1.5 V, a missing row.

CI cost: two sign-offs (lna_2g4 reused, the user table from scratch) side by side on two cores.
Measured under today's load (docs/bench.md, generator section) each sign-off took 23–48 min, far over the module's 12-minute share; the LNA benches' transients (P1dB, IIP3) and the
Monte Carlo are most of it.
