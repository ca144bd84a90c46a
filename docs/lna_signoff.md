# LNA sign-off: layout, DRC/LVS, RC extraction, post-layout benches, filled tile

Everything below runs on the chosen design: `ixla/blocks/lna/design.yaml` (read through
`ixla.blocks.lna.benches.design()`), so N and the values are never typed in the flow.
`LNA_N` in `mk/layout_lna.mk` defaults to the design's N.

| target | does | writes |
|---|---|---|
| `make lna-layout` | `python -m ixla.blocks.lna.layout N DIR` (the design's values), the kit's full DRC deck without density, the kit's LVS against the LNA CDL | `build/cells/lna_n<N>/lna_n<N>.gds`, `build/results/lna_layout.json` |
| `make lna-pex` | kpex 2.5D RC extraction (`ixla.signoff.pex`, docs/extraction.md), nets renamed to the schematic's names | `build/cells/lna_n<N>/lna_n<N>.pex.spice` |
| `make sim-lna-pex` | the same benches and corners as `make sim-lna` on the extracted netlist, then the comparison | `build/results/lna_pex.json`, `build/reports/lna_pre_post.md` |
| `make lna-fill-drc` | Ixla's own density fill of a tile around the LNA, then the kit's full DRC deck **with** density | `build/cells/lna_n<N>_tile/`, `build/results/lna_fill.json` |
| `make lna-signoff` | all of the above | |
| `make test-lna-signoff` | `tests/test_lna_signoff.py` | |

`lna_layout.json` is what the checker reads: `{"corners": {"layout": {"area": mm²}}, "bbox_um": [w, h], "n": N}`
plus the DRC count per rule and the LVS outcome.

## LVS netlist
The CDL compared is `ixla.blocks.lna.layout.layout_cdl()` = `ixla.blocks.lna.netlist.lna_cdl()` of the design
values; the HBT substrate terminal is GND in it (the layout ties the substrate to GND through p-taps;
a separate `sub!` does not match).

## Extraction with schematic net names
`ixla.blocks.lna.signoff.extract()` runs `ixla.signoff.pex.run_kpex` (kpex 2.5D RC through the HBT wrapper)
and `pex.stitch` (ports in the CDL's order). Between the two it renames kpex's unnamed nets
(`$24`, `$24.P0.Metal1`, …) to the schematic names (`nb`, `nb.P0.Metal1`) from the cross
reference of kpex's own LVS database (`build/pex/<top>/<top>__<top>/<top>.lvsdb.gz`).
Every net keeps one bare node of its own name, so the benches' node names (`xdut.x1`,
`xdut.nb`, … in `.nodeset` and in the VCE reduction) exist in the post-layout netlist as in
the schematic, and the op bench's VCE is read at the devices' own terminal nodes' nets.

kpex's own LVS run reports "NoMatch" on this cell: it runs the deck with device combination off,
so each 2-finger mirror nmos comes out as two 1-finger devices (w = 5 µm each). The extracted
netlist holds them as such (same total W); the nets are still paired in its cross reference.
The sign-off LVS is the kit's `run_lvs.py` (device combination on), which matches.

Extraction time on lna_n64 (design of 2026-12-16, 95 kit devices, 7022 R, 14249 C): 7.5 min with
kpex 0.6.12 as is, 2.7 min after the wrapper's change 3 (kpex computed the same capacitance summary
three times: for its CSV, its SPICE netlist and its RC check; netlist identical line for line),
47 s after change 4 (the Voronoi clipping of the capacitance distribution takes the other node
sites nearest first and stops at the first one that cannot cut the remaining part; the same
elements, all values equal except two nodes of `vcas` at mirrored, equidistant positions that swap
0.47 aF of a 36 aF capacitance, i.e. a tie broken the other way). `tests/test_pex.py` passes.

## Pre vs post layout (measured, short form, `build/reports/lna_pre_post.md`)
lna_n64, IN net: 1006 R, 4955 C, 138 fF; OUT net: 71 R, 242 C, 42 fF.

| figure | typ pre → post | slow pre → post | fast pre → post |
|---|---|---|---|
| S21 min in band (dB) | 17.31 → 17.10 | 16.17 → 15.87 | 17.68 → 17.56 |
| S11 max in band (dB) | −17.1 → −12.2 | −11.2 → −9.27 | −12.5 → −13.6 |
| NF max in band, .noise (dB) | 0.89 → 1.45 | 1.37 → 2.11 | 0.67 → 1.06 |
| μ min | 1.045 → 1.045 | 1.043 → 1.042 | 1.049 → 1.049 |
| supply current (mA) | 8.19 → 8.14 | 7.49 → 7.43 | 9.05 → 9.01 |
| VCE max (V) | 0.90 → 0.88 | 0.96 → 0.96 | 0.99 → 0.99 |
| input P1dB (dBm) | −21.8 → −20.5 | | |
| MC NF mean / σ (dB) | 0.844 / 0.004 → 1.232 / 0.004 | | |

Post-layout the noise figure misses its rows (typ 1.45 dB > 1.0; slow 2.11 dB > 1.8) and S11 at
the slow corner is −9.27 dB (> −10). Where the noise comes from (slow corner, each variant of the
extraction re-simulated; layout before the IN pin was moved, post-layout NF then 2.35 dB):

| variant of the extracted netlist | NF max (dB) |
|---|---|
| schematic | 1.37 |
| extracted, all R and C | 2.35 |
| all C removed | 2.35 |
| all R shorted (1e-4 Ω) | 1.38 |
| only the IN net's R shorted | 1.51 |
| only GND's / x1's / vcas's R shorted | 2.31 / 2.31 / 2.30 |

So the added noise is the **series resistance of the input net** between the IN pin and the Q1
bases: each unit's base sees 9.6–17.7 Ω (mean 13.6 Ω) from the pin (Metal4 track up to 5.7 Ω,
the Metal3 drop 2.5–8.7 Ω, the array's Metal2 base strap 7.4–17.7 Ω), much of it common to all 64
units and therefore in series with the 50 Ω source at full thermal noise. The emitters see
2.2–5.1 Ω to the GND pin (0.04 dB). The capacitance is harmless for NF.

First fix, in `ixla/blocks/lna/layout.py` (`PIN_AT`): the IN pin now sits on the IN track right above
Q1's base drop instead of at the track's left end, 60 µm away. The base path then measures
7.0–15.0 Ω per unit (mean 11.0 Ω) and NF goes 2.35 → 2.11 dB (slow), 1.65 → 1.45 dB (typ). The rest
is inside and at the array: the 1 µm Metal3 drop onto the array's 1 µm Metal2 base bus on one
side of the 8 × 8 array, and the thin per-row base straps (array generator, `ixla/blocks/array/layout.py`):
wider/more drops, a base bus on both sides, or a base strap on a wider metal are needed, and the
input match may then be re-tuned on the extracted cell (`ixla/blocks/lna/match.py` takes any netlist).

Second fix (`ixla/blocks/lna/layout.py`, `PIN_ON_BUS`, `BUS_EXT`): the IN pin is now a Metal4 plate
on Q1's base bus. The bus is widened by 3 µm outside the array (Metal2) and stacked
Metal2+Metal3+Metal4 over its whole 48 µm with via arrays; its Metal3 drop to the IN track is as
wide. The track, the drop and the Via3 are off the series path (they feed only the feedback cap
and the bias resistor). `ixla.blocks.lna.signoff.input_path_resistance(netlist)` measures it: nodal solve
over the extracted R elements, 1 A in at the IN node, all Q1 bases (npn13G2 with base node on IN)
shorted as the sink. Before: 5.36 Ω (per unit 7.0–15.0 Ω; power by layer: Via2 bus→drop 2.25 Ω,
Metal3 drop 1.63, Via3 0.90, Metal2 straps/bus 0.40, Via1 0.16). After: **0.22 Ω** (per unit
2.3–6.5 Ω, the base straps per row). Area 0.0283 mm² (was 0.0279). Test: < 0.5 Ω in
`test_pex_simulates_near_schematic`, plus a hand-checked 3-resistor case.

Post-layout after the second fix (short form, every bench but P1dB/MC, which timed out at 600 s
per tran under load; `make sim-lna-pex` must be re-run with a longer timeout for the report):

| figure | typ pre → post | slow pre → post | fast pre → post |
|---|---|---|---|
| NF max in band, .noise (dB) | 0.89 → 0.98 | 1.37 → 1.54 | 0.67 → 0.68 |
| S11 max in band (dB) | −17.1 → −10.19 | −11.2 → −7.52 | −12.5 → −12.06 |
| S21 min in band (dB) | 17.31 → 17.11 | 16.17 → 15.89 | 17.68 → 17.56 |
| supply current (mA) | 8.19 → 8.15 | 7.49 → 7.44 | 9.05 → 9.02 |

NF now meets its rows (typ ≤ 1.0, slow ≤ 1.8). S11 at the slow corner (−7.5 dB > −10) does not:
the lower base resistance moved the input impedance; the input match must be re-tuned on the
extracted cell (`ixla/blocks/lna/match.py`).

Third fix (this layout; `ixla/blocks/lna/layout.py` `ORIENT`, `STACKED_BUS`, `PIN_AT`, `CAP_ORDER`) and
the match re-tuned on the extracted cell.  With the base path fixed, the remaining parasitic R
was measured per net as a power-equivalent resistance (nodal solve over the extracted R: 1 A
spread equally over one group of device terminals, out equally at the other; `ixla.signoff.path_r.signal_paths(netlist)`, printed in `build/reports/lna_pre_post.md`; `tests/test_lna_signoff.py` holds x1 < 3 Ω, vcas < 6 Ω, emitters < 0.3 Ω; values before → after):

| path | before | after | what changed |
|---|---|---|---|
| x1: Q1 collectors → Q2 emitters | 6.83 Ω | 2.01 Ω | Q1 flipped top-down, its C bus now faces Q2's E bus (the x1 track was 86 µm × 2 µm of Metal4); Q1's C bus stacked to Metal4 with a bus-wide drop (was a 2 × 1 µm via stack: 2.86 → 0.21 Ω) |
| vcas: Q2 bases → CD | 14.3 Ω | 4.46 Ω | Q2's 1 µm base bus widened by 3 µm and stacked (7.57 → 0.43 Ω), vcas track 1 → 2 µm, CD placed over Q2 |
| CD's other plate → GND pin | 3.95 Ω | 2.74 Ω | CD moved next to Q1 |
| Q1 emitters → GND pin | 0.30 Ω | 0.235 Ω | GND pin right above Q1's emitter drop (was at the track's left end) |
| col: Q2 collectors → COUT | 6.58 Ω | 6.33 Ω | Q2's C bus stacked (2.95 → 0.41 Ω to the track); the col track is now longer |
| IN pin → Q1 bases | 0.31 Ω | 0.31 Ω | (second fix) |

Measured on the cell between 50 Ω ports (`.sp`, 3 GHz, typ): NFmin 0.913 → 0.884 dB, Zin
29.3 − 39.3j → 37.2 − 41.5j Ω (the x1 resistance had lowered Re(Zin) at the top of the band: the
cascode's input impedance rises with it, and Q1's 64 × Cbc then carries more Miller current).
Slow corner Zin at 3 GHz 23.7 − 44.2j → 29.4 − 48.8j Ω.  The area grows to 178.20 × 162.60 µm =
0.0290 mm² (the two widened buses and the 2 µm vcas track).  What was measured on the way, before
the layout change (the extracted cell, the 8-element ladder re-optimised each time, .sp NF typ
at S11 ≤ −10 dB): shorting all R 0.821 dB NFmin at 3 GHz (0.920 extracted); only GND's R 0.880,
only IN's 0.892, only vcas's 0.895, only x1's 0.904; removing the IN net's C 0.901.  A PTAT-like
IREF ∝ (T/300 K)^x, x = 0.5 / 1, moved the matched NF by < 0.005 dB and raises the slow corner's
current (x = 1: 9.9 mA), so the bias stays a fixed IREF.

Then the stated match was re-optimised on the schematic and the extracted cell together
(`python -m ixla.blocks.lna.match --pex build/cells/lna_n64/lna_n64.pex.spice --s11 -10.5`, six cases,
docs/lna_design.md): a 6-element ladder.  Sign-off after the third fix (short form, every bench):

| figure | typ pre → post | slow pre → post | fast pre → post |
|---|---|---|---|
| NF max in band, .noise (dB) | 0.912 → 0.946 | 1.405 → 1.477 | 0.654 → 0.668 |
| S11 max in band (dB) | −15.86 → −16.70 | −10.52 → −10.50 | −14.71 → −17.67 |
| S21 min in band (dB) | 17.31 → 17.08 | 16.18 → 15.90 | 17.69 → 17.53 |
| μ min | 1.045 → 1.045 | 1.043 → 1.043 | 1.049 → 1.049 |
| supply current (mA) | 8.19 → 8.14 | 7.49 → 7.43 | 9.05 → 9.01 |
| VCE max (V) | 0.90 → 0.88 | 0.96 → 0.96 | 0.99 → 0.99 |
| input P1dB (dBm) | −21.1 → −20.6 | | |

All 41 row/corner/view checks pass (`ixla check`).  Long form on the extracted cell (51 band
points): S11 ≤ −16.69 / −10.49 / −17.51 dB, S21 ≥ 17.08 / 15.90 / 17.53 dB, NF ≤ 0.946 / 1.477 /
0.670 dB (typ / slow / fast) — the short form's figures within 0.01 dB.  The tightest margins: S11 at the slow corner
0.50 dB (schematic 0.52), NF typ post-layout 0.054 dB, stability μ 0.043, area 0.001 mm².

## Filled tile (`ixla/layout/fill.py`)
Ixla's own fill generator with klayout.db (no kit fill code): the tile `lna_n<N>_tile` holds the
LNA, one fill cell and a prBoundary rectangle `margin` (20 µm) outside the LNA; the density deck
takes prBoundary as the chip area. Fill is drawn inside the LNA's empty regions too, at the keep-outs
below, so the tile is not mostly empty margin. Rule values come from the DRC deck's tech JSON:

- Activ:filler squares (kit size 3.4 µm, 1.6 µm apart; grown in 0.2 µm steps up to AFil_a = 5 µm
  while the global Activ density stays below AFil_g + 3 %), each with two GatPoly:filler stripes
  across it, 0.2 µm end caps (GFil.j 0.18, in sg13g2_maximal.drc; the JSON's `GFil_j` is another
  value) and ≥ GFil_c apart. Keep-out 1.3 µm (the largest of AFil_c/c1/d/e, GFil_d/e/f, plus the
  end cap) from Activ, GatPoly, Cont, pSD, nSD, SalBlock, TRANS, PolyRes, the HBT layers and the
  nofill layers; NWell, nBuLay, PWell:block and nSD:block excluded whole.
- Metal1–5:filler 5 × 2 µm at 1.2 µm (MFil_size/space), 1.0 µm from the block's metal of the same
  layer (Ixla's choice, wider than MFil_c = 0.42 µm, to limit coupling onto RF nets), MFil_d from TRANS.
- TopMetal1/2:filler 5 × 10 µm at 3 µm, TM*Fil_c = 3 µm from the same metal (and TopMetal1 from MIM).

Measured on lna_n64 (tile 212.4 × 201.6 µm): Activ 40.7 %, GatPoly 30.3 %, Metal1 44.7 %,
Metal2 48.3 %, Metal3 43.5 %, Metal4 44.4 %, Metal5 50.8 %, TopMetal1 39.5 %, TopMetal2 37.4 %;
the kit's full deck with density rules: 0 violations (27 s). The LNA alone fails the density rules
(the test checks that too).

## Tests (`tests/test_lna_signoff.py`)
All short form, 3.5 min on 2 cores (`taskset -c 0,1`): layout of the design's N, DRC 0 on the
full deck, LVS match with the five pins, lna_layout.json content, the bare LNA failing and the
filled tile passing the density rules with densities inside the kit's windows, the net renaming,
and the extraction (~50 s) simulated at the slow and fast corners against the schematic: kit
devices, parasitic R and C on IN and OUT, |ΔS21| < 2 dB, supply current within 5 %, VCE within
50 mV, −0.05 < ΔNF < 1.5 dB. `make lna-signoff` from scratch: 11.8 min (most of it the post-layout
benches' Monte Carlo and P1dB on the 21 k-element netlist).

## Pitfalls
- `$(LNA_GDS)` depended on the phony `venv` target, so every make rebuilt the GDS and re-ran DRC/LVS;
  it is order-only on the venv stamp now.
- KLayout (0.30.8, run_drc's sg13g2_maximal deck, 8 threads) segfaulted twice in a row once under load
  while kpex ran beside it; `ixla.signoff.drc` retries once only. A re-run passed.
- kpex names nets without a label `$<n>` and writes them `\$<n>`; `ixla.signoff.pex.stitch` maps
  them to `_n<n>` unless renamed first (above).
