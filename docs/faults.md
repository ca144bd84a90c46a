# Planted faults

Every check of the project is shown to fail: for each, a deliberate test bug damages a copy of a
clean cell (its GDS, CDL, schematic netlist, Verilog-A text, a copy of a generator's source, or
a reducer replaced in the test's own process), the check named for it fails the copy, and the
same check passes the clean cell in the same run, so the catch is due to the fault.  The damage
lives in the tests (the `tests/faults` package); the product under `ixla/` carries no fault
option, flag or module, and neither the main job nor `make bench` runs a fault.  `make faults`
runs the fault tests on their own; all of them are part of `make test`.

Each fault module and patch opens with `DELIBERATE TEST BUG:`, and so does every function in it
that damages something; a damaged CDL, SPICE, YAML or Verilog-A copy opens with the banner line
`* DELIBERATE TEST BUG: <what>; <check> must catch it.` (with the format's comment sign).  GDS has
no comment: a damaged GDS carries `DELIBERATE_TEST_BUG` as its library name and keeps the cell's
name, so that the checks run on it as on the clean cell.  The list below is fixed: no fault is
chosen by commit hash, count or random draw.  A test of its own holds this document against the
modules' lists (every fault listed here is defined there, and back), checks that the size steps
cover every device kind, and that the product plants nothing.

## LVS reads the interface

The kit's LVS deck pairs top-level pins by name, so a CDL whose `.SUBCKT` line holds the right
names in the wrong order passes it (hbt_array_n2 with C and B swapped: "netlists match").  The
project's LVS verdict therefore has a second term: the CDL's `.SUBCKT` ports must be the cell's
declared pinout, name by name and in order (the list its symbol, LEF, Verilog-A view and layout
pin labels are written from), and the layout's top-level pin labels the same names.  LVS passes
only when the deck matches and the interface does; the summary prints both port lists, e.g.
`ports DIFFER (order differs: position 1 B (declared C), position 2 C (declared B)): .SUBCKT B C
E SUB | declared C B E SUB`.

## The fixed list on every design

| fault | lna_n64 | arrays (hbt_array_n4) | converter (adc_b4) | generated chip (lna_2g4_n48) |
|---|---|---|---|---|
| wrong unit count in the tile | N/4 units: spec row nf_typ (0.944 → 1.782 dB, limit 1.0) | 3 units drawn against 4: LVS | slice 8 removed (14 of 15 drawn): LVS | N/4 units: spec row nf_typ (0.970 → 1.733 dB, limit 1.1) |
| cut emitter strap | one Q1 unit's emitter Via2 cuts removed: LVS | unit 3's emitter Via2 cuts removed: LVS | not applicable: adc_b<B> holds no HBT (a test asserts that its CDLs hold only MOS, resistors and subcircuits, so the fault is planted the day one appears) | one Q1 unit's emitter Via2 cuts removed: LVS |
| a key device mis-sized | bias mirror N2 at 2×: spec row supply_current (8.18 → 11.82 mA, limit 10) and LVS | unit 2's emitter 5 nm longer: LVS (the deck then extracts no device there) | the comparator's VIP input device one grid step wider: LVS; a ladder segment at 2×: the raw transfer (no spec row: see below) | bias mirror N2 at 2×: spec row supply_current (5.25 → 7.86 mA, limit 6) and LVS |
| a net shorted | Metal4 bridge GNDRF–IN: LVS | Metal2 bridge B bus–C strap: LVS | Metal4 bar th5–th6: LVS; a ladder segment shorted: the raw transfer (no spec row: see below) | Metal4 bridge GND–IN: LVS |
| a net opened | VCC track cut between its first two drops: LVS | row 1's C strap cut off the C bus: LVS | th9's Via4 to its encoder track removed: LVS and the code test on the extracted wiring | VCC track cut: LVS |
| a spacing cut | Metal4 stub 5 nm inside M4.b: DRC, M4.b alone | Metal2 stub 5 nm inside M2.b: DRC, M2.b alone | Metal4 stub 5 nm inside M4.b: DRC, M4.b alone | Metal4 stub 5 nm inside M4.b: DRC, M4.b alone |

Figures: typ, schematic benches of the spec's electrical rows (S-parameters, noise, operating
point), as the fault tests measure them; the clean cells meet every one of those rows at typ.
Besides the row named, the N/4 tile also fails gain and S11 on both LNAs, and the 2× mirror
fails the resistor temperature-rise row on lna_n64 (29.4 K against 25 K) and stability on the
chip (μ 0.948 against 1); each of those rows passes on the clean cell.

Not caught by a spec row, and listed in spec/unmet.yaml:
- adc_b4's ladder faults (a segment shorted, a segment at twice its length) move the raw
  transfer with the trims at 0 (DNL/INL 0.98/0.60 and 0.70/0.99 LSB against 0.29/0.40 clean),
  but the foreground calibration trims them out: the dnl and inl rows read below 1e-5 LSB and no
  code is missing.  The check that catches them is the raw ladder test.
- adc_b4's layout faults (unit count, short, open, the encoder swap) are caught by LVS and by
  the code test on the extracted wiring; no spec row sees them, because no bench yet runs the
  laid-out converter through its own pins.

## One grid step and two ports on every cell to be signed off

Each cell below carries two CDL damages, each failing LVS alone with exactly that mismatch (the
device and its parameter, or the two ports) while the clean CDL passes and the layout is the
clean cell's, byte for byte, so neither DRC nor a spec bench, which read the unchanged layout and
schematic, can be what caught it:
- one device's W or L (HBT le or we; resistor or MIM w or l) one manufacturing grid step (5 nm)
  wider or narrower: the deck compares these with KLayout's default tolerance (relative 1e-6,
  absolute 0), so one step is past it;
- two ports swapped in the `.SUBCKT` line: the deck passes it, the interface term fails it.

As the layout of such a copy is the clean one, its LVS does not extract it again: the kit's deck
compares the layout netlist that the clean cell's run extracted with the damaged CDL (its
netlist-vs-netlist flow, `run_lvs.py --layout_netlist`; `run_lvs(..., layout_netlist=)`), and
the interface term reads the layout's pin labels from the GDS as always.  A test runs the clean
CDL, the port swap and a size step of hbt_array_n2 both ways and gets the same verdict, the same
mismatched devices and parameters (tests/test_lvs_interface.py); the GDS faults, whose layout
differs, are extracted anew.

Across the cells every device kind is stepped wider and narrower in both dimensions: MOS W ±
and L ±, HBT le ± and we ±, resistor (rppd, rsil) w ± and l ±, MIM w ± and l ±.  Two readings
of the deck's report are stated where it does not name the parameter:
- the MIM (cap_cmim): the deck compares no w or l but the area A = w·l and the perimeter
  P = 2(w + l); a one-step change of w or l shows as exactly A and P differing on that device
  (the layout at the drawn size, the schematic at the damaged one), so LVS names the device but
  cannot tell a w step from an l step of a square capacitor;
- parallel devices the deck combines (HBT units of an array, gate fingers): the damaged device's
  parallel partners come out unpaired too, at the clean value, their multipliers adding up to
  the layout's.

## Every planted fault
### The arrays

| cell | fault | what is damaged | the check that must catch it | test |
|---|---|---|---|---|
| hbt_array_n4 | emitter_cut | unit 3 of 4 (row 1, column 0) without its 12 emitter Via2 cuts: its emitter floats | LVS | `tests/test_faults_array.py::test_cut_emitter_strap_fails_lvs` |
| hbt_array_n4 | spacing_cut | a 0.5 x 1 µm Metal2 stub 0.205 µm (one 5 nm grid step inside M2.b) right of the C bus | DRC: rule M2.b alone | `tests/test_faults_array.py::test_spacing_cut_fails_drc_on_m2b_alone` |
| hbt_array_n4 | unit_count | the tile with 3 units drawn (unit 4's PCell instance removed) against a CDL of 4 | LVS | `tests/test_faults_array.py::test_unit_count_fails_lvs` |
| hbt_array_n4 | key_device_size | unit 2's emitter window 5 nm longer (0.905 µm): not the kit's fixed 0.07 x 0.9 µm npn13G2 | LVS | `tests/test_faults_array.py::test_mis_sized_unit_fails_lvs` |
| hbt_array_n4 | net_short | a Metal2 bridge from the B bus to row 0's C strap (C and B one net) | LVS | `tests/test_faults_array.py::test_net_short_fails_lvs` |
| hbt_array_n4 | net_open | row 1's C strap cut off the C bus: the collectors of units 3 and 4 float | LVS | `tests/test_faults_array.py::test_net_open_fails_lvs` |
| hbt_array_n2 | size_step_Q1_le | Q1's le 0.9 -> 0.905 µm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_faults_array.py::test_size_step_fails_lvs_on_that_alone[n2]` |
| hbt_array_n16 | size_step_Q9_we | Q9's we 0.07 -> 0.065 µm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_faults_array.py::test_size_step_fails_lvs_on_that_alone[n16]` |
| hbt_array_n2 | port_swap | ports E and SUB swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_faults_array.py::test_port_swap_fails_lvs_on_those_alone[n2]` |
| hbt_array_n16 | port_swap | ports B and E swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_faults_array.py::test_port_swap_fails_lvs_on_those_alone[n16]` |
| hbt_array_n2 | port_swap | ports C and B swapped in the .SUBCKT line of a copy of the CDL (the kit's deck alone passes it) | LVS (interface, those two ports alone) | `tests/test_lvs_interface.py::test_hbt_array_n2_port_swap_fails_lvs` |

### lna_n64, the generated chip lna_2g4_n48 and the LNA's leaf cells

| cell | fault | what is damaged | the check that must catch it | test |
|---|---|---|---|---|
| lna_n64 | unit_count | the cell regenerated with N/4 input units (schematic SPICE) | spec row nf_typ (typ) | `tests/test_faults_lna.py::test_unit_count_fails_noise_figure` |
| lna_n64 | mirror_ratio | bias mirror N2 at twice N1's width (schematic SPICE copy) | spec row supply_current (typ) | `tests/test_faults_lna.py::test_mirror_ratio_fails_a_spec_row` |
| lna_n64 | mirror_ratio | bias mirror N2 at twice N1's width (layout CDL copy) | LVS | `tests/test_faults_lna.py::test_mirror_ratio_fails_lvs` |
| lna_n64 | emitter_cut | one Q1 unit's emitter Via2 cuts removed (GDS copy) | LVS | `tests/test_faults_lna.py::test_emitter_cut_fails_lvs` |
| lna_n64 | net_short | Metal4 bridge between the emitter ground's track and IN's (GDS copy) | LVS | `tests/test_faults_lna.py::test_net_short_fails_lvs` |
| lna_n64 | net_open | VCC's Metal4 track cut between its first two drops (GDS copy) | LVS | `tests/test_faults_lna.py::test_net_open_fails_lvs` |
| lna_n64 | spacing_cut | Metal4 stub 5 nm inside M4.b from IN's track (GDS copy) | DRC M4.b | `tests/test_faults_lna.py::test_spacing_cut_fails_drc_m4b_alone` |
| lna_n64 | port_swap | ports GNDRF and GNDB swapped in the .SUBCKT line (layout CDL copy) | LVS (interface) | `tests/test_faults_lna.py::test_port_swap_fails_lvs_alone` |
| lna_2g4_n48 | unit_count | the cell regenerated with N/4 input units (schematic SPICE) | spec row nf_typ (typ) | `tests/test_faults_lna.py::test_unit_count_fails_noise_figure` |
| lna_2g4_n48 | mirror_ratio | bias mirror N2 at twice N1's width (schematic SPICE copy) | spec row supply_current (typ) | `tests/test_faults_lna.py::test_mirror_ratio_fails_a_spec_row` |
| lna_2g4_n48 | mirror_ratio | bias mirror N2 at twice N1's width (layout CDL copy) | LVS | `tests/test_faults_lna.py::test_mirror_ratio_fails_lvs` |
| lna_2g4_n48 | emitter_cut | one Q1 unit's emitter Via2 cuts removed (GDS copy) | LVS | `tests/test_faults_lna.py::test_emitter_cut_fails_lvs` |
| lna_2g4_n48 | net_short | Metal4 bridge between the emitter ground's track and IN's (GDS copy) | LVS | `tests/test_faults_lna.py::test_net_short_fails_lvs` |
| lna_2g4_n48 | net_open | VCC's Metal4 track cut between its first two drops (GDS copy) | LVS | `tests/test_faults_lna.py::test_net_open_fails_lvs` |
| lna_2g4_n48 | spacing_cut | Metal4 stub 5 nm inside M4.b from IN's track (GDS copy) | DRC M4.b | `tests/test_faults_lna.py::test_spacing_cut_fails_drc_m4b_alone` |
| lna_2g4_n48 | port_swap | ports IN and OUT swapped in the .SUBCKT line (layout CDL copy) | LVS (interface) | `tests/test_faults_lna.py::test_port_swap_fails_lvs_alone` |
| lna_n64 | size_step_MN2_w | MN2 w one grid step wider (CDL copy) | LVS | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_n64 | size_step_QQREF_0_le | QQREF_0 le one grid step narrower (CDL copy) | LVS | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_n64 | size_step_CCOUT_w | CCOUT w one grid step narrower (CDL copy) | LVS (the MIM's area and perimeter: the deck compares no w, l) | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_n64 | size_step_CCF_l | CCF l one grid step narrower (CDL copy) | LVS (the MIM's area and perimeter: the deck compares no w, l) | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_n64 | size_step_RRF_l | RRF l one grid step wider (CDL copy) | LVS | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_2g4_n48 | size_step_QQR1_0_we | QQR1_0 we one grid step wider (CDL copy) | LVS | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_2g4_n48 | size_step_CCD_w | CCD w one grid step wider (CDL copy) | LVS (the MIM's area and perimeter: the deck compares no w, l) | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_2g4_n48 | size_step_CCB_l | CCB l one grid step wider (CDL copy) | LVS (the MIM's area and perimeter: the deck compares no w, l) | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| lna_2g4_n48 | size_step_RRC_w | RRC w one grid step narrower (CDL copy) | LVS | `tests/test_faults_lna.py::test_size_step_fails_lvs_alone` |
| rppd_w1_l5 | size_step_R1_w | R1 w one grid step wider (CDL copy) | LVS | `tests/test_leaf_cells.py::test_lvs_catches_one_grid_step` |

### The converter and its leaf cells

| cell | fault | what is damaged | the check that must catch it | test |
|---|---|---|---|---|
| adc_comp_w6_l1 | size_step_l | M3 (the VRP input device): l -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_comparator.py::test_size_step_fails_lvs_on_that_alone` |
| adc_comp_w6_l1 | port_swap | ports VIP and VIN swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_comparator.py::test_port_swap_fails_lvs_on_those_alone` |
| adc_ladder_b4_rsil_w0p84_l6_p10 | size_step_w | RS5: w +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_ladder.py::test_size_step_fails_lvs_on_that_alone[4]` |
| adc_ladder_b4_rsil_w0p84_l6_p10 | port_swap | ports vrp and vrn swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_ladder.py::test_port_swap_fails_lvs_on_those_alone[4]` |
| adc_ladder_b5_rsil_w3p075_l4_p10 | size_step_l | RS9: l -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_ladder.py::test_size_step_fails_lvs_on_that_alone[5]` |
| adc_ladder_b5_rsil_w3p075_l4_p10 | port_swap | ports t1 and t2 swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_ladder.py::test_port_swap_fails_lvs_on_those_alone[5]` |
| adc_ladder_b6_rsil_w11p99_l3_p10 | size_step_l | RS33: l +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_ladder.py::test_size_step_fails_lvs_on_that_alone[6]` |
| adc_ladder_b6_rsil_w11p99_l3_p10 | port_swap | ports vrn and vss swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_ladder.py::test_port_swap_fails_lvs_on_those_alone[6]` |
| adc_inv_n0p5_p1_h7_1_2 | size_step_w | MP1: w +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_inv_n0p5_p1_h7_1_2]` |
| adc_inv_n0p5_p1_h7_1_2 | port_swap | ports a and y swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_inv_n0p5_p1_h7_1_2]` |
| adc_nand2_n1_p1_h7_1_2 | size_step_w | MN2: w -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_nand2_n1_p1_h7_1_2]` |
| adc_nand2_n1_p1_h7_1_2 | port_swap | ports b and y swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_nand2_n1_p1_h7_1_2]` |
| adc_nor2_n0p5_p2_h7_1_2 | size_step_l | MP2: l +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_nor2_n0p5_p2_h7_1_2]` |
| adc_nor2_n0p5_p2_h7_1_2 | port_swap | ports a and y swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_nor2_n0p5_p2_h7_1_2]` |
| adc_maj3n_n1_p2_h7_1_2 | size_step_l | MN3: l +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_maj3n_n1_p2_h7_1_2]` |
| adc_maj3n_n1_p2_h7_1_2 | port_swap | ports c and yn swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_maj3n_n1_p2_h7_1_2]` |
| adc_xor2_n1_p2_h7_1_2 | size_step_w | MP4: w -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_xor2_n1_p2_h7_1_2]` |
| adc_xor2_n1_p2_h7_1_2 | port_swap | ports b and y swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_xor2_n1_p2_h7_1_2]` |
| adc_dff_n0p5_p1_h7_1_2 | size_step_w | MN8: w +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_dff_n0p5_p1_h7_1_2]` |
| adc_dff_n0p5_p1_h7_1_2 | port_swap | ports d and q swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_dff_n0p5_p1_h7_1_2]` |
| adc_clkbuf_1x4_n0p5_p1_h7_1_2 | size_step_w | MP1_1: w -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_clkbuf_1x4_n0p5_p1_h7_1_2]` |
| adc_clkbuf_1x4_n0p5_p1_h7_1_2 | port_swap | ports a and y swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_clkbuf_1x4_n0p5_p1_h7_1_2]` |
| adc_enc_b4 | size_step_w | MP1 in subckt adc_maj3n_n1_p2_h7_1_2: w +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_enc_b4]` |
| adc_enc_b4 | port_swap | ports t3 and t12 swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_enc_b4]` |
| adc_enc_b5 | size_step_l | MN1 in subckt adc_nand2_n1_p1_h7_1_2: l +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_enc_b5]` |
| adc_enc_b5 | port_swap | ports clk and d0 swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_enc_b5]` |
| adc_enc_b6 | size_step_w | MN4 in subckt adc_xor2_n1_p2_h7_1_2: w -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_adc_gates.py::test_size_step_fails_lvs_on_that_alone[adc_enc_b6]` |
| adc_enc_b6 | port_swap | ports d0 and d5 swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_adc_gates.py::test_port_swap_fails_lvs_on_those_alone[adc_enc_b6]` |
| adc_b4 | size_step_w | M1 in subckt adc_comp_w6_l1 (the comparator's VIP input device: a key device mis-sized): w +5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_faults_adc.py::test_size_step_fails_lvs_on_that_alone[adc_b4]` |
| adc_b4 | port_swap | ports VIP and VIN swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_faults_adc.py::test_port_swap_fails_lvs_on_those_alone[adc_b4]` |
| adc_b6 | size_step_w | RS20 in subckt adc_ladder_b6_rsil_w5p99_l3_p18 (a segment of the ladders): w -5 nm in a copy of the CDL (layout unchanged) | LVS (that device and parameter alone) | `tests/test_faults_adc.py::test_size_step_fails_lvs_on_that_alone[adc_b6]` |
| adc_b6 | port_swap | ports D0 and D5 swapped in the .SUBCKT line of a copy of the CDL | LVS (interface, those two ports alone) | `tests/test_faults_adc.py::test_port_swap_fails_lvs_on_those_alone[adc_b6]` |
| adc_b4 | unit_count | slice 8's instance removed from the column: 14 comparator slices drawn against a CDL of 15 | LVS | `tests/test_faults_adc.py::test_unit_count_fails_lvs` |
| adc_b4 | net_short | a Metal4 bar beside the column joining th5 and th6 | LVS | `tests/test_faults_adc.py::test_net_short_fails_lvs` |
| adc_b4 | net_open | the Via4 from th9's exit up to its encoder track removed | LVS; the code test on the extracted wiring | `tests/test_faults_adc.py::test_net_open_fails_lvs_and_the_code_test` |
| adc_b4 | encoder_swap | th3 and th12 wired to each other's encoder input (a patch on a copy of the generator) | LVS; the code test on the extracted wiring | `tests/test_faults_adc.py::test_encoder_swap_fails_lvs_and_the_code_test` |
| adc_b4 | spacing_cut | a 1 x 0.2 µm Metal4 stub 0.205 µm (one 5 nm grid step inside M4.b) above slice 1's OUTP channel track | DRC: rule M4.b alone | `tests/test_faults_adc.py::test_spacing_cut_fails_drc_on_m4b_alone` |
| adc_b4 | net_short_ladder | ladder segment S4 shorted (0 V) in the slice array's netlist | static transfer with the trims at 0: raw DNL/INL above 0.5 LSB (not a spec row: calibration absorbs it) | `tests/test_faults_adc.py::test_ladder_faults_fail_the_raw_transfer[short]` |
| adc_b4 | mis_sized_ladder | ladder segment S4 twice as long in the slice array's netlist | static transfer with the trims at 0: raw DNL/INL above 0.5 LSB (not a spec row: calibration absorbs it) | `tests/test_faults_adc.py::test_ladder_faults_fail_the_raw_transfer[double]` |
| adc_ladder_b4_rsil_w0p84_l6_p10 | va_segment_2x | segment S5 (t4-t5) of the Verilog-A model at twice its resistance (a copy of the generated text) | the model check against the cell (taps 0.1 %, R_DC 1 %) | `tests/test_adc_va.py::test_ladder_fault_is_caught` |
| adc_comp_w6_l1 | va_outputs_swapped | OUTP and OUTN of the Verilog-A model exchanged (a copy of the generated text) | the model check against the cell (every decision) | `tests/test_adc_va.py::test_comparator_fault_is_caught` |

### Reducers of reported figures (replaced in the test's own process)

| cell | fault | what is damaged | the check that must catch it | test |
|---|---|---|---|---|
| adc_b6 | sfdr_sign_flip | FFT reducer's SFDR (dBc) with its sign flipped | SFDR (low frequency, near Nyquist) cross-check (ixla.blocks.adc.crosscheck_dynamic) | `tests/test_crosscheck_adc_dynamic.py::test_planted_sfdr_sign_flip_is_caught` |
| adc_b6 | sfdr_min_spur | FFT reducer's SFDR against the smallest spur instead of the largest | SFDR cross-check (ixla.blocks.adc.crosscheck_dynamic) | `tests/test_crosscheck_adc_dynamic.py::test_planted_sfdr_min_for_max_is_caught` |
| adc_b6 | analog_power_x2 | static bench's reducer reports twice the analog power | total power and FoM cross-check (ixla.blocks.adc.crosscheck_dynamic) | `tests/test_crosscheck_adc_dynamic.py::test_planted_power_factor_two_is_caught` |
| adc_b6 | cin_x2 | tran_adc_cin's reducer reports twice the input capacitance | Cin cross-check (ixla.blocks.adc.crosscheck_dynamic) | `tests/test_crosscheck_adc_dynamic.py::test_planted_cin_factor_two_is_caught` |
| adc_b6 | latency_plus_one | latency_of reports the latency one clock edge late | latency cross-check (ixla.blocks.adc.crosscheck_dynamic) | `tests/test_crosscheck_adc_dynamic.py::test_planted_latency_one_edge_late_is_caught` |
| adc_b6 | p_meta_x2 | p_meta_of reports twice the metastability error rate | p_meta window and p_meta cross-check (ixla.blocks.adc.crosscheck_meta) | `tests/test_crosscheck_adc_meta.py::test_planted_p_meta_x2_fails` |
| adc_b6 | tau_x2 | p_meta_of works with tau and tau_in x 2 | tau (both corners) cross-check (ixla.blocks.adc.crosscheck_meta) | `tests/test_crosscheck_adc_meta.py::test_planted_tau_error_fails[tau_x2]` |
| adc_b6 | tau_half | p_meta_of works with tau and tau_in x 0.5 | tau (both corners) cross-check (ixla.blocks.adc.crosscheck_meta) | `tests/test_crosscheck_adc_meta.py::test_planted_tau_error_fails[tau_half]` |
| adc_b6 | tau_sign | p_meta_of works with tau and tau_in x -1 | tau (both corners) cross-check (ixla.blocks.adc.crosscheck_meta) | `tests/test_crosscheck_adc_meta.py::test_planted_tau_error_fails[tau_sign]` |
| adc_b6 | dnl_min_for_max | linearity reducer reports the smallest \|DNL\| as the largest | DNL (ramp histogram, second reducer) cross-check (ixla.blocks.adc.crosscheck_static) | `tests/test_crosscheck_adc_static.py::test_planted_min_for_max_dnl_is_caught` |
| adc_b6 | inl_x2 | linearity reducer reports twice the INL | INL (ramp histogram, second reducer) cross-check (ixla.blocks.adc.crosscheck_static) | `tests/test_crosscheck_adc_static.py::test_planted_inl_factor_two_is_caught` |
| adc_b6 | missing_codes_sign | missing-code test counts widths >= 0 instead of <= 0 | missing-code and sample-rate (ramp histogram) cross-check (ixla.blocks.adc.crosscheck_static) | `tests/test_crosscheck_adc_static.py::test_planted_sign_flip_in_missing_codes_is_caught` |
| adc_comp_w6_l1 | cload_x2 | comparator bench conditions with the load capacitance doubled | comparator record digest (comp_benches.record_digest against comp_record) | `tests/test_adc_converter.py::test_comparator_record_is_of_this_comparator` |
| lna_n64 | s21_x2 | S-parameter reducer reports S21 (dB) twice its value | S21 cross-check (ixla.blocks.lna.crosscheck_linear) | `tests/test_crosscheck_lna_linear.py::test_planted_s21_doubled` |
| lna_n64 | s12_sign | S-parameter reducer reports S12 (dB) with its sign flipped | S12 cross-check (ixla.blocks.lna.crosscheck_linear) | `tests/test_crosscheck_lna_linear.py::test_planted_s12_sign_flipped` |
| lna_n64 | nf_band_min | NF reducer takes the band's minimum for its maximum | NF cross-check (ixla.blocks.lna.crosscheck_linear) | `tests/test_crosscheck_lna_linear.py::test_planted_nf_min_over_band` |
| lna_n64 | vce_min | max() in ixla.blocks.lna.benches made min(): the lowest VCE reported | VCE cross-check (ixla.blocks.lna.crosscheck_linear) | `tests/test_crosscheck_lna_linear.py::test_planted_vce_min_over_devices` |
| lna_n64 | res_min | max() in ixla.signoff.res_rating made min(): the least loaded resistor reported | resistor current-density and temperature-rise cross-check (ixla.blocks.lna.crosscheck_linear) | `tests/test_crosscheck_lna_linear.py::test_planted_resistor_min_over_devices` |
| lna_n64 | area_width_x2 | sign-off's bounding-box reader reports twice the width | area (gdstk's reading of the GDS) cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_area_factor_caught` |
| lna_n64 | p1db_pin_+3db | P1dB reducer's input power x 2 | P1dB cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_p1db_input_power_caught[2.0]` |
| lna_n64 | p1db_pin_-3db | P1dB reducer's input power x 0.5 | P1dB cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_p1db_input_power_caught[0.5]` |
| lna_n64 | iip3_sign | IIP3 reducer with the intercept on the wrong side | IIP3 cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_iip3_error_caught[sign]` |
| lna_n64 | iip3_slope | IIP3 reducer with IM3 taken at 4:1 | IIP3 cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_iip3_error_caught[slope]` |
| lna_n64 | mc_supply_current_a_wrong_side | Monte Carlo bound of supply_current_a on the wrong side of the mean | second-seed mc_supply_current_a_3s cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_mc_min_for_max_caught[supply_current_a]` |
| lna_n64 | mc_nf_max_db_wrong_side | Monte Carlo bound of nf_max_db on the wrong side of the mean | second-seed mc_nf_max_db_3s cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_mc_min_for_max_caught[nf_max_db]` |
| lna_n64 | mc_s11_max_db_wrong_side | Monte Carlo bound of s11_max_db on the wrong side of the mean | second-seed mc_s11_max_db_3s cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_mc_min_for_max_caught[s11_max_db]` |
| lna_n64 | mc_s21_min_db_wrong_side | Monte Carlo bound of s21_min_db on the wrong side of the mean | second-seed mc_s21_min_db_3s cross-check (ixla.blocks.lna.crosscheck_large) | `tests/test_crosscheck_lna_large.py::test_planted_mc_min_for_max_caught[s21_min_db]` |

### Copies of figures, parameters, parts, models and bench decks

| cell | fault | what is damaged | the check that must catch it | test |
|---|---|---|---|---|
| adc_b4 | area_x2 | reported layout area doubled | area cross-check (gdstk's reading of the GDS) | `tests/test_crosscheck_area.py::test_adc_area_planted_factor_two_is_caught` |
| adc_b6 | area_x2 | reported layout area doubled | area cross-check (gdstk's reading of the GDS) | `tests/test_crosscheck_area.py::test_adc_area_planted_factor_two_is_caught` |
| lna_n64 | iref_ends_swapped | IREF sweep's supply currents in reverse order (the table's ends swapped) | supply current against IREF cross-check (settled power-up transient) | `tests/test_crosscheck_lna_iref.py::test_iref_table_planted_swapped_ends_is_caught[lna]` |
| lna_wb | iref_ends_swapped | IREF sweep's supply currents in reverse order (the table's ends swapped) | supply current against IREF cross-check (settled power-up transient) | `tests/test_crosscheck_lna_iref.py::test_iref_table_planted_swapped_ends_is_caught[lna_wb]` |
| lna_gnss | iref_ends_swapped | IREF sweep's supply currents in reverse order (the table's ends swapped) | supply current against IREF cross-check (settled power-up transient) | `tests/test_crosscheck_lna_iref.py::test_iref_table_planted_swapped_ends_is_caught[lna_gnss]` |
| lna_2g4 | iref_ends_swapped | IREF sweep's supply currents in reverse order (the table's ends swapped) | supply current against IREF cross-check (settled power-up transient) | `tests/test_crosscheck_lna_iref.py::test_iref_table_planted_swapped_ends_is_caught[lna_2g4]` |
| lna_n64 | real_parts_s11_sign | real-parts cascade's S11 (dB) with its sign flipped | real-parts S11 cross-check (ngspice .sp) | `tests/test_crosscheck_lna_match.py::test_real_parts_planted_errors_are_caught` |
| lna_n64 | real_parts_nf_low | real-parts cascade's NF 0.3 dB low | real-parts NF cross-check (ngspice .noise) | `tests/test_crosscheck_lna_match.py::test_real_parts_planted_errors_are_caught` |
| lna_n64 | low_q_inductors | input network's inductors with Q 5 in place of 50 | spec rows nf_all and nf_typ (the lossy cascade's NF) | `tests/test_lna_match_parts.py::test_planted_fault_low_q_is_caught` |
| lna_n64 | narrow_collector_load | collector load RC 3 µm wide instead of 13 µm | resistor current-density rating (spec row res_current_density) | `tests/test_lna_selfheat.py::test_rating_flags_the_planted_resistor_and_passes_the_design` |
| adc_comp_w6_l1 | w_in_plus_step | comparator input pair one grid step wider per finger | comparator record digest (comp_benches.record_digest against comp_record) | `tests/test_adc_converter.py::test_comparator_record_is_of_this_comparator` |
| hbt_array_n4 | va_gm_low | Verilog-A model with the unit gm 20 % low | Verilog-A model check against the transistor-level array (S21 within 0.5 dB) | `tests/test_va.py::test_check_fails_on_wrong_model` |
| bench decks | deck_mos_corner | a bench deck with the MOS corner mos_tt in place of mos_ss | deck-against-spec comparison (read_deck, check_deck) | `tests/test_decks_vs_spec.py::test_read_deck_sees_a_wrong_corner` |
| bench decks | deck_temperature | a bench deck with 27 C in place of 125 C | deck-against-spec comparison (read_deck, check_deck) | `tests/test_decks_vs_spec.py::test_read_deck_sees_a_wrong_corner` |
| bench decks | deck_supply | a bench deck with a supply of 1.0 V in place of 0.9 V | deck-against-spec comparison (read_deck, check_deck) | `tests/test_decks_vs_spec.py::test_read_deck_sees_a_wrong_corner` |
| bench decks | deck_bias | a bench deck with a bias reference of 125 uA in place of 106.25 uA | deck-against-spec comparison (read_deck, check_deck) | `tests/test_decks_vs_spec.py::test_read_deck_sees_a_wrong_corner` |
| bench decks | deck_cap_corner_missing | a bench deck with no capacitor corner loaded | deck-against-spec comparison (read_deck, check_deck) | `tests/test_decks_vs_spec.py::test_read_deck_sees_a_wrong_corner` |
