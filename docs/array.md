# npn13G2 arrays (`hbt_array_n<N>`)

`ixla.blocks.array.layout.hbt_array(n)` tiles N units of the kit's PCell **npn13G2** (Nx=1,
le=0.9 µm, we=0.07 µm, from library SG13_dev at build time) into one cell with pins
**C, B, E, SUB**; N = 1…128 (anything else: one-line error, no files).

## Floor plan
- Units in one orientation on a pitch equal to their p-tap ring (6.30 × 6.71 µm, read from
  the PCell): rings abut into one mesh and every unit's ring stays closed (the kit's LVS
  finds the HBT only inside it). Rows fill bottom-up; a short last row is centred.
- **SUB**: Metal1 over the whole ring mesh, contacts on a 0.36 µm grid wherever the ring
  encloses them by Cnt.c. Pin: Metal1, bottom bar of the first unit's ring.
- **C**: one Metal2 strap per row over the collector bars (4 Via1 per unit) to a Metal2 bus
  on the right. **B**: one Metal2 strap per row under the base bars (5 Via1 per unit) to a
  Metal2 bus on the left. **E**: one Metal3 column per unit column over the emitter pads
  (12 Via2 per unit) to a Metal3 bus below the array. C and B buses sit on opposite sides,
  so no strap crosses another on the same metal; each unit sees the same strap geometry.
- Rows × columns: of every arrangement whose straps carry the design current within the
  row pitch, the one with the least bounding-box area (ties: the squarer). Table:
  the document "npn13G2 array area" (`make array-area`).

## Current-density rule applied
Ixla's EM design rule (data: `ixla/layout/em_rules.yaml`; the kit ships no machine-readable
current-density table): **2 mA/µm² of line cross-section** at 125 °C, i.e. 0.98 mA per µm of
width on Metal2–Metal5 (0.49 µm thick) and 0.84 mA/µm on Metal1 (0.42 µm) — thicknesses read
from the kit's ITF file — and **0.2 mA per Via cut**.

- The unit's own collector bar takes 4 Via1 cuts, so one unit is allowed
  min(Icmax = 3 mA (kit), 4 × 0.2 mA) = **0.8 mA**.
- Design current of an N array: I = min(10 mA (largest LNA bias), N × 0.8 mA). Every strap
  is sized for what it carries at that current: a row strap N_row·I/N, a column
  N_col·I/N, the C and E buses all of I (10.2 µm at 10 mA), the B strap and bus I/β with
  β_min = 50. Row straps and buses are never narrower than 1 µm (a layout choice that
  keeps the series resistance small). The test `test_straps_carry_design_current`
  checks the widths against the rule.
- The design current per N is in the area table (N ≥ 13 reach 10 mA; N = 1 is limited to 0.8 mA).

## Series resistance the straps add
Computed by `strap_resistance()` from the drawn geometry with the kit's ITF values
(Metal2/3 0.088 Ω/□, Via1/Via2 9 Ω per cut), seen from the pin buses with equal unit
currents (power-equivalent lumped value Σ R_seg·(I_seg/I)²). The same values are in the
`.spice` view as `Rstrap_c/b/e` in series with the pins, so simulations and the Verilog-A
fit include them.

| N | added to rC | added to rB | added to rE | kit unit rbx/N, re/N for scale |
|---|---|---|---|---|
| 1 | 2.58 Ω | 2.13 Ω | 0.93 Ω | 25.9 Ω, 28.5 Ω |
| 4 | 0.71 Ω | 0.68 Ω | 0.32 Ω | 6.5 Ω, 7.1 Ω |
| 16 | 0.22 Ω | 0.32 Ω | 0.13 Ω | 1.6 Ω, 1.8 Ω |
| 64 | 0.19 Ω | 0.22 Ω | 0.12 Ω | 0.40 Ω, 0.45 Ω |
| 128 | 0.31 Ω | 0.39 Ω | 0.06 Ω | 0.20 Ω, 0.22 Ω |

At small N the via cuts dominate; at N ≥ 64 the straps add as much as the units' own
rbx/N and re/N, which raises the thermal-noise floor of large arrays (enter them in the NF
budget; the LNA uses N around 16, where they add ~20 % to rb/N and ~7 % to re/N).

## Views (build/cells/hbt_array_n<N>/)
`.gds`; `.spice` (subckt `hbt_array_n<N> C B E SUB`, N × `XQi … npn13G2 Nx=1 le=0.9e-6
we=0.07e-6` plus the strap resistors; include after `.lib cornerHBT.lib hbt_typ`); `.cdl`
(`Qi C B E SUB npn13G2 le=0.9u we=0.07u Nx=1`); `.sym` (xschem, pins in subckt order);
`.lef` (SIZE = GDS bbox, pins on their drawn metal from the GDS pin shapes, OBS = all other
metal); `.va` comes from the Verilog-A helper. All five are written together or not at all.

## Planted faults
The generator has no fault option: `hbt_array(n)`, `write_array(n)` and `ixla array` build the
clean cell only. The arrays' planted faults are deliberate test bugs that the tests apply to a
copy of a clean cell (its GDS, read and rewritten with klayout.db, or its CDL) in their own
scratch folder; each copy says so in its first line (a CDL) or its GDS library name
(DELIBERATE_TEST_BUG; GDS has no comments). Each fault is caught by the check named for it,
and the clean cell passes that same check in the same run. The table of every planted fault
(cell, damage, check, test) is the document "Planted faults"; on the arrays they are:

- on hbt_array_n4 (2 × 2), caught by LVS, the extracted netlist showing the damage: one unit's
  12 emitter Via2 cuts removed (m=3 plus one unit with a floating emitter); one unit's PCell
  instance removed (3 units drawn, 4 in the CDL); one unit's emitter window one grid step longer
  (0.905 µm: the kit's npn13G2 is a fixed 0.07 × 0.9 µm device, so the deck extracts no npn13G2
  there, m=3); a Metal2 bridge from the B bus to a C strap (C and B one net); the top row's
  C strap cut off the C bus (two units with their collectors on a net of their own);
- on hbt_array_n4, caught by DRC on rule M2.b alone (one violation): a Metal2 stub one grid step
  (5 nm) inside M2.b (0.21 µm) from the C bus, its facing edge 1 µm long so that no wide-line
  rule applies;
- on hbt_array_n2 and hbt_array_n16, in a copy of the CDL with the layout unchanged, LVS failing
  on exactly that mismatch: one unit's le 5 nm longer (N=2) or we 5 nm narrower (N=16); two
  ports swapped in the `.SUBCKT` line (N=2: C and B, and E and SUB; N=16: B and E), which the
  kit's deck matches by name and the interface check fails.
