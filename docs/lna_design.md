# LNA at transistor level: lna_n<N> (schematic)

Generator `ixla/blocks/lna/netlist.py` (`lna_netlist(n, ic, ...)` → SPICE subckt `lna_n<N>`, `lna_cdl` → CDL with
Q/M/R/C letters and the HBT substrate terminal on GND, `write` → `build/cells/lna_n<N>/lna_n<N>.{spice,cdl}`);
chosen values in `ixla/blocks/lna/design.yaml`; benches in `benches/` run by `ixla/blocks/lna/benches.py` (`make sim-lna`,
`make sim-lna-long`, `make sim-lna LNA_VIEW=pex LNA_NETLIST=<file> LNA_CELL=<subckt>` for an extracted
netlist); tests `tests/test_lna_sim.py` (short form, ~20 s on 2 cores, including the layout's bounding box).

## Topology
Pins `IN OUT VCC GNDRF GNDB IREF` (the tape-out form, below; a generated chip keeps `IN OUT VCC GND
IREF`).  Kit devices only (npn13G2 Nx=1 le=0.9u we=0.07u, sg13_lv_nmos, rppd, rhigh, rsil, cap_cmim,
the antenna diodes dantenna and dpantenna); no inductor (the kit has no ngspice model for inductor2).

| element | value (design) | role |
|---|---|---|
| Q1 | 64 × npn13G2, C=x1 B=IN E=GNDRF, IC = 8 mA (125 µA per unit) | input array |
| Q2 | 8 × npn13G2, C=col B=vcas E=x1 | cascode |
| RC | 100 Ω rppd w=13u (on its side; self-heating, below) | collector load VCC–col |
| RF + CF | 800 Ω rppd w=2u + 2 pF cmim | shunt feedback col–IN (broadband real input) |
| COUT | 4 pF cmim | output coupling col–OUT |
| ROUT | 2 kΩ rppd | OUT–GND: DC path, damps the output below the band (μ > 1 at 50 MHz) |
| RD1/RD2, CD | 6 k / 14 k rppd, 2 pF | cascode base ≈ 0.7·VCC |
| MN1, MN2 | sg13_lv_nmos w=10u l=1u ng=2 | current mirror (stacked on the HBT diodes) |
| QR1, QREF | 1 unit each, bases through RBR1 = RBREF = N·RB = 448 kΩ rhigh w=0.5u | HBT diodes of the stacked mirror |
| RBR1, RBREF | each 3 series pieces of 149 kΩ (rhigh w=0.5u l=54.9u) | `resistor_chain`: no piece longer than 60 µm, so the bias resistors stay within the height of the Q1 array in the layout row |
| RB | 7 kΩ rhigh w=0.5u | base feed of Q1 from the bias node nb |
| CB | 1 pF cmim | bias-node decoupling |
| RM2 | 4.5 kΩ rppd | drops MN2's drain: VDS(MN2) 1.02 V typ, 1.31 V fast, 0.61 V slow (MN1: VDS = VGS ≈ 0.6 V) |
| CDEC + RDEC | 8 pF cmim (73.03 µm square, over row B) + 9 Ω rsil w=4u | VCC–GNDB decoupling, damped (below) |
| DINN, DINP; DOUTN, DOUTP; DIREFN, DIREFP | antenna diodes 14 × 1 µm: dantenna GNDB→pin, dpantenna pin→VCC (OUT's down diode a dpantenna, below) | ESD of IN, OUT, IREF |
| DGN, DGP | dantenna GNDB→GNDRF, dpantenna GNDRF→GNDB | the two grounds back to back |
| DCL1–DCL6 | dpantenna 14 × 1 µm in series VCC→GNDB | VCC clamp string |
| RSN + CSN | 100 Ω rsil w=2u + 0.4 pF cmim, OUT → GNDB | output snubber: μ > 1 of the packaged extracted cell (below) |

Every return that went to the one GND before goes to GNDB (ROUT, RD2, CD, CB, the mirror's sources
and bulk, QR1/QREF's emitters, the substrate and every device's substrate terminal); GNDRF carries
the input array's emitter current only.

Bias: the chip's bias generator **sources IREF = IC/N = 125 µA** into the IREF pin (compliance:
V(IREF) = 1.48 V typ, 1.63 V slow, 1.42 V fast).  IREF flows through the diode MN1 and the HBT
diode QR1.  MN2 (same size, gate on IREF, drain from VCC via RM2) feeds QREF; because the two
stacks VGS+VBE are equal and built alike (same devices, same base resistors), I(QREF) = IREF.
Q1 mirrors QREF 64:1 through RB; QREF's base resistor N·RB makes the two base-current drops equal
(≈ 84 mV typ across RB).  Supply VCC = 2.5 V nominal (2.25 V slow, 2.75 V fast).

**Supply current** is reported as `supply_current_a` = VCC current + IREF (the reference current
is counted), with the VCC current alone in `vcc_current_a`.

## Package, grounds, decoupling and ESD (issue 22)
The cell meets its pads: every LNA bench runs it behind a stated package model, with its grounds
split, its supply decoupled on chip and kit diodes on its pins.  Design data: `params` `split_gnd`,
`esd`, `cdec`, `rdec` and the `package` section of ixla/blocks/lna/design.yaml; code:
ixla/blocks/lna/package.py (the model and the benches' `dut` / `nodeset` placeholders),
ixla/blocks/lna/netlist.py (devices), ixla/layout/diode.py and ixla/blocks/lna/layout.py (layout).

### Package model (every bench)
Each bonded pin reaches the board (the benches' node 0 and their 50 Ω ports) through its bond wires,
one L in series with one R, and each of its pads adds its capacitance from the die node to the
substrate (the die node of GNDB).  25 µm gold wires, one 80 µm pad per wire at a 100 µm pitch;
signal and supply wires 1.1 mm to the package leads, the grounds down-bonded (0.5 mm) to the exposed
die paddle that is the board's ground.  IREF is not bonded: the receiver's bias generator drives it on
the same die (a bench current source behind a bond wire is also a cut set of an ideal current source
and an inductor, on which ngspice's transient stops).

| pin | wires | length | L | R at 2 GHz | pad C |
|---|---|---|---|---|---|
| IN | 1 | 1.1 mm | 0.973 nH | 0.194 Ω | 42.5 fF |
| OUT | 1 | 1.1 mm | 0.973 nH | 0.194 Ω | 42.5 fF |
| VCC | 2 | 1.1 mm | 0.726 nH | 0.097 Ω | 85.1 fF |
| GNDRF | 4 | 0.5 mm | 0.182 nH | 0.022 Ω | 170.2 fF (to GNDB) |
| GNDB | 4 | 0.5 mm | 0.182 nH | 0.022 Ω | – (the substrate) |

How the values follow (ixla.blocks.lna.package; the table is the datasheet's, computed by the code):
- **Wire inductance**: a straight round wire, L = (µ0 l / 2π)(ln(2l/r) − 3/4) (F. W. Grover,
  *Inductance Calculations*, ch. 4): 0.973 nH for 1.1 mm; k wires of one pin side by side at pitch d
  with mutual inductance M = (µ0 l / 2π)(ln(2l/d) − 1 + d/l) (ibid.): L_pin = (kL + Σ 2M)/k².  Four
  0.5 mm wires give 0.182 nH (0.363 nH alone: the mutual coupling keeps the four from quartering it).
- **Wire resistance**: gold (2.44 µΩ·cm) at its 2 GHz skin depth (1.76 µm).
- **Pad capacitance**: an 80 µm square of stacked TopMetal2 and TopMetal1 (no lower metal under the
  pad); TopMetal1's bottom lies 8.97 µm above the field oxide's bottom (the sum of the layers below it
  in the kit's interconnect tech file sg13g2_typ.itf, ε_r 4.11 averaged over its oxides), the stack
  is 9.8 µm thick; area term ε A / h = 26.0 fF plus the fringe of a thick plate along both sides of
  both directions, T. Sakurai and K. Tamaru, "Simple formulas for two- and three-dimensional
  capacitances", IEEE Trans. Electron Devices 30(2), 1983, eq. (2): 42.5 fF.  The kit's own bondpad
  model is an empty placeholder (no capacitance).
- Not modelled: mutual coupling between wires of different pins, the package lead frame beyond the
  wire (its inductance would add to each pin's), the board.

Found on the way: with the split grounds and the package but no decoupling, μ of the packaged cell
is −0.67 … −0.74 at 14.1 GHz at every corner tried (first row of the table below: the supply wires'
inductance in the collector load's return).  `ixla.blocks.lna.decap.sweep` on variants of the design
at 657821b (the package's pins changed in a copy of the design): two GNDB wires instead of four leave
μ 0.97 at 14 GHz at bfww_−40C_1.1V (bcs HBT, wcs resistors and caps, −40 °C, 1.1 × VCC) with the
decoupling below, four give 1.04; six GNDRF wires instead of four make μ 0.59 at 20 GHz there (less
emitter degeneration).  A series resistor in the
cascode's base (RCB, 50–500 Ω, the classic remedy) made it worse: μ 0.88–0.96 at 13–14 GHz with
50–200 Ω, and at 500 Ω NF typ 1.66 dB and S11 −7.1 dB at slow (its noise and the cascode's raised
input impedance): not used (`rcasb: 0`).

### Stability after layout: the output snubber
With the package, the extracted cell (before the snubber, at 657821b: `make lna-signoff`, then the
wide stability bench on lna_n64.pex_red.et.spice) had μ 0.22 (bfww_−40C_1.1V) … 0.97 at 10 GHz at
every named corner, where the schematic had μ ≥ 1.015; the die alone (no package) was stable
(μ ≥ 1.04).  The extraction adds capacitance from IN (92.5 fF: Q1's Metal2 base bus over its
substrate-tap mesh, CF's Metal5 lower plate, the tracks), x1, col, OUT and vcas to GNDB, and GNDB has
its own wires: copied into the schematic (as lumped capacitors), 92.5 fF from IN to GNDB alone takes
μ to 0.75 at 13.6 GHz (typ), all of them to 0.09 at 11.6 GHz (bfww); moving IN's share to GNDRF (a
shield) leaves 0.94, joining the grounds on the die (0.01–5 Ω) makes μ < 0 at 20 GHz.  More wires
help little (eight GNDB wires: 0.44 at bfww).  The remedy is loss where the mode lives: a series
R–C from OUT to GNDB.  On the extracted cell: 100 Ω with 0.2 pF leaves μ 0.86 at bfww; 200 Ω with
0.3 or 0.5 pF 0.91 / 0.97; **100 Ω with 0.3, 0.4 or 0.5 pF and 50 Ω with 0.5 or 1 pF bring every
named corner back to μ ≥ 1.041**, the minimum then at 0.05–0.1 GHz as without the package.  Chosen
100 Ω + 0.4 pF (RSN rsil, CSN cmim 16.3 µm square, in row A's pocket above CB: no area); its cost in
band, at 3 GHz, about 0.3–0.4 dB of S21 (the match was refitted with it).

### Grounds
GNDRF carries only the input array's emitter current: the emitter inductance is then the four
GNDRF wires' 0.18 nH alone, which the match absorbs (it adds ω_T·L_e to the input's real part).
Every other return (output, feedback's DC path, bias mirror, cascode base decoupling, ESD) and the
substrate are GNDB.  The two meet only at the package's ground; on the die they are joined by two
antenna diodes back to back (ESD, below), which conduct only beyond ±0.5 V.  In the layout GNDRF is
its own Metal4 track under Q1's emitter drop with its pin above it; the substrate taps are on GNDB;
LVS sees them as two nets.

### Supply decoupling
The supply's two bond wires (L_VCC = 0.726 nH) and an on-chip capacitor C form a parallel tank at
f0 = 1/(2π√(L_VCC C)) seen from the die's VCC; undamped, its impedance peaks at about Z0²/R with
Z0 = √(L_VCC/C) and R the loop's few hundred mΩ.  A series resistor near Z0 flattens it.  Measured
stability of the packaged cell (μ minimum over 0.05–20 GHz and where it falls), at a9b6370, with
the output snubber of the next section in place:
`python -m ixla.blocks.lna.decap --corners typ,slow,fast,fast_iref_hi,bfww_-40C_1.1V`:

| CDEC (pF) | RDEC (ohm) | f0 (GHz) | sqrt(L/C) (ohm) | mu min at typ (GHz) | mu min at slow (GHz) | mu min at fast (GHz) | mu min at fast_iref_hi (GHz) | mu min at bfww_-40C_1.1V (GHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | - | - | 1.046 (0.07) | 0.865 (13.30) | 1.051 (0.09) | 1.051 (0.09) | 1.041 (0.07) |
| 10 | 0 | 1.87 | 8.5 | 0.862 (1.67) | 1.043 (0.05) | 0.562 (1.77) | 0.490 (1.77) | 0.567 (1.58) |
| 2 | 20 | 4.18 | 19.1 | 1.046 (0.07) | 1.043 (0.05) | 1.051 (0.09) | 0.978 (3.34) | 1.041 (0.07) |
| 3 | 15 | 3.41 | 15.6 | 1.046 (0.07) | 1.043 (0.05) | 1.036 (2.98) | 0.961 (2.98) | 1.041 (0.07) |
| 4 | 12 | 2.95 | 13.5 | 1.046 (0.07) | 1.043 (0.05) | 1.037 (2.65) | 0.963 (2.65) | 1.041 (0.07) |
| 6 | 10 | 2.41 | 11.0 | 1.046 (0.07) | 1.043 (0.05) | 1.051 (0.09) | 0.997 (2.37) | 1.041 (0.07) |
| 8 | 9 | 2.09 | 9.5 | 1.046 (0.07) | 1.043 (0.05) | 1.051 (0.09) | 1.028 (2.11) | 1.041 (0.07) |
| 10 | 8 | 1.87 | 8.5 | 1.046 (0.07) | 1.043 (0.05) | 1.051 (0.09) | 1.051 (0.09) | 1.041 (0.07) |

**Chosen: 8 pF + 9 Ω** (f0 2.09 GHz, Z0 9.5 Ω): the smallest capacitor that holds μ > 1 at the
IREF window's high end and the cold fast corners (6 pF + 10 Ω: 0.997 at fast_iref_hi; without any,
0.865 at 13.3 GHz at slow).  The same sweep before the snubber (at 657821b) chose the same value:
no decoupling gave μ −0.67 … −0.74 at 14.1 GHz at every corner, 10 pF undamped 0.54 … 0.80 at
1.6–1.8 GHz (the tank), 6 pF + 10 Ω 0.980 at fast_iref_hi, 8 pF + 9 Ω ≥ 1.015.  10 pF would add margin at fast_iref_hi but no
longer fits one MIM device (5625 µm² at most, rule MIM.g) over row B.  The capacitor lies over row B
(Metal5/MIM/TopMetal1 above the bias resistors, the mirror and the bias HBTs; its GNDB plate is tied to
the GNDB track along its edge); RDEC sits beside row A.  Cost: no area (it shares row B's), the
TopMetal1 line to RDEC (≈ 0.2 Ω more in series).

### ESD
Target **1 kV HBM** on every bonded pin (peak 1 kV / 1.5 kΩ ≈ 0.67 A).  Sizing from the kit's own
ESD diodes (their SPICE models in sg13g2_esd.lib, which Ixla does not instantiate): the 2 kV HBM diode
(1.33 A) has 35 µm² of junction and 58.1 µm of perimeter, about 23 mA per µm of perimeter; 0.67 A
needs 29 µm.  Each diode here is a kit antenna diode of 14 × 1 µm (30 µm perimeter, 14 µm²), drawn
by the kit's dantenna / dpantenna generators:
- IN, IREF: an n+ diode from the substrate (GNDB) to the pin for a negative strike, a p+ diode from
  the pin to VCC for a positive one.
- OUT: the same, but its down diode is a p+/n-well one (p+ on GNDB, the well on OUT): OUT sits at
  0 V DC (ROUT and the 50 Ω load), so the output swing's negative peaks approach the down diode's
  forward bias, where the kit's dantenna model (700 ns transit time, fitted in reverse only) stops
  the transient; the dpantenna model (1 ps) does not.  Its well's junction to the substrate is a
  second down path.
- GNDRF–GNDB: one diode each way.
- VCC–GNDB: six p+/n-well diodes in series, forward from VCC: 0.46 V each at 1.1 × VCC, a
  leakage of about 0.1 µA per diode at 125 °C by the model's temperature scaling; a positive strike
  on a pin reaches GNDB through its p+ diode and this string.
- Capacitance added at IN: the two diodes' junctions, about 26 fF at zero bias (less at IN's
  0.85 V), beside the 42.5 fF of its pad; the match absorbs both.
- **Not shown**: no bench discharges an HBM pulse into a pin (the kit's antenna-diode models are
  fitted in reverse and model no high current), and the diode string is no active clamp: during a
  positive strike VCC rises to several volts.  The target is stated and sized, not verified; an
  RC-triggered clamp and a strike bench are listed as unbuilt in spec/unmet.yaml.
- Layout (ixla/layout/diode.py): each diode a leaf of the kit PCell with its own tap (p-tap beside
  the n+ diode; the p+ diode's n-well enlarged to hold its n-tap); the clamp string one leaf; all in
  row A's band under CD, adding no width or height.

### Area
179.99 × 166.21 µm = **0.0299 mm²** (0.0293 before): the split grounds add a 3 µm track (+3.6 µm of
height); the diodes and the decoupling capacitor add none (they sit under and over other rows).
Laid out first in their own column and row, the diodes cost 17.3 µm of width (0.0328 mm²) and the
capacitor in row A 74 µm more (0.0457 mm²).

## Stated external input match (ideal, fixed values over the whole band)
From the 50 Ω source towards IN (6 elements; three L–C low-pass sections and the DC block), fitted
to the packaged cell with its ESD diodes (below):

| # | element | value |
|---|---|---|
| 1 | series L | 1.833 nH |
| 2 | shunt C | 1.004 pF |
| 3 | series L | 4.074 nH |
| 4 | shunt C | 0.890 pF |
| 5 | series L | 1.542 nH |
| 6 | series C (DC block at IN) | 9.48 pF |

At 7014a6d: `python -m ixla.blocks.lna.match --s11 -10.3 --s21 15.1 --corners typ,slow,fast,fast_iref_hi,wsbb_27C_0.9V,wsww_27C_0.9V,bfbt_-40C_1.1V,bfww_-40C_1.1V,wsbt_27C_1.1V,wsbw_27C_0.9V,bfbb_-40C_1.1V`
(the schematic's two-port behind the package model, with the output snubber, at every corner of
spec/lna.yaml but the IREF window's low end, each at its own IREF); its model gives S11 ≤ −10.30 dB
and S21 ≥ 15.30 dB at slow, NF (.sp) 0.915 dB typ.  With slow_iref_lo inside the fit no ladder holds
S11 ≤ −10.0 dB with S21 ≥ 15.0 dB (nor −10.3 / 14.8); with the extracted cell inside it (`--pex`)
none holds −10.1 / 14.8 at the other corners either: the gain the package and the snubber cost is
not there at the slow corners (spec/unmet.yaml).  
The method (as first used on the schematic and the extracted cell together: `python -m ixla.blocks.lna.match --pex build/cells/lna_n64/lna_n64.pex.spice --s11 -10.5`,
module `ixla/blocks/lna/match.py`): the cell's two-port S-parameters and noise parameters (NFmin, Rn,
Γopt from ngspice `.sp` with noise, port 1 at IN through a DC block only, 21 points over
0.5–3 GHz) were taken at the three corners **of both the schematic and the extracted cell**; the
ladder's ABCD matrix was cascaded with them in Python (exact: the match is lossless, so NF =
F_cell(Zs′) with Zs′ the source impedance the match presents), and a minimax program (minimise t
subject to NF_typ(f) ≤ t, S11(f) ≤ −10.5 dB, S21(f) ≥ 15.8 dB at every frequency and all six
view/corner cases; SLSQP on the log element values from the stated match and 8 random starts)
found the values.  −10.5 dB keeps 0.5 dB of the S11 row's margin for the difference between
this model and the benches.  The model reproduces ngspice's S11/S21 exactly and its NF within
0.03 dB (ngspice `.sp` NF uses the circuit temperature; the spec uses the T0-corrected `.noise`);
`tests/test_lna_sim.py::test_match_model_reproduces_ngspice` checks that agreement.

History: the first match (8 elements, S11 ≤ −11.3 dB on the schematic only, by differential
evolution) left the extracted cell at S11 −7.5 dB at the slow corner (`docs/lna_signoff.md`).
Differential evolution did not find the known optimum reliably on the 6-case problem; the smooth
minimax with SLSQP converges to the same values from different starts.  On the 8-element ladder
the extra shunt C and shunt L ran to their bounds (50 fF, 200 nH: out of the circuit), so the
stated network has 6 elements (NF .sp 0.917 vs 0.919 dB for the 8-element one).  Trade on the
extracted cell (typ NF, .sp): S11 limit −10.0 / −10.5 / −11.0 dB → 0.909 / 0.917 / 0.952 dB.

## Measured (short form, `make sim-lna`, build/results/lna_sch.json), worst over 0.5–3 GHz

| row | limit | typ | slow | fast | worst margin |
|---|---|---|---|---|---|
| S21 min | ≥ 15 dB | 17.31 | 16.18 | 17.69 | +1.18 dB (slow) |
| NF max (.noise, T0-corrected), typ | ≤ 1.0 dB | **0.912** | – | – | **+0.088 dB** |
| NF max every corner | ≤ 1.8 dB | 0.912 | 1.405 | 0.654 | +0.40 dB (slow) |
| S11 max | ≤ −10 dB | −15.86 | −10.52 | −14.71 | 0.52 dB (slow) |
| μ min 0.05–20 GHz (cell, 50 Ω ports) | > 1 | 1.045 | 1.043 | 1.049 | 0.043 (slow); μ′ ≥ 1.075, K ≥ 1.10, \|Δ\| ≤ 0.55 |
| supply current (VCC + IREF) | ≤ 10 mA | 8.19 (8.06 + 0.125) | 7.49 (7.36 + 0.125) | 9.05 (8.92 + 0.125) | 0.95 mA (fast) |
| VCE max of any npn13G2 | ≤ 1.5 V | 0.90 (Q2) | 0.96 (QR1) | 0.99 (Q1) | 0.51 V (fast) |
| input P1dB at 2 GHz | ≥ −25 dBm | −21.1 | – | – | +3.9 dB |
| area (layout of this design) | ≤ 0.030 mm² | 178.20 × 162.60 µm = **0.0290 mm²** | | | 0.0010 mm² |

(With the 6-element match of the extracted cell, the schematic's NF typ is 0.912 dB, up from 0.885
with the first, schematic-only match: the match now also holds S11 ≤ −10.5 dB on the extracted cell
at the slow corner.  Post-layout figures: docs/lna_signoff.md and docs/datasheet.md.)

Long form (`make sim-lna-long`: 51 band points, 40 points/decade for stability, 200 Monte Carlo runs;
this match, run as view `schlong`): S21 ≥ 17.31 / 16.18 / 17.69 dB, S11 ≤ −15.64 / −10.51 / −14.64 dB,
NF ≤ 0.914 / 1.405 / 0.654 dB, μ ≥ 1.045 / 1.043 / 1.049 (typ / slow / fast), P1dB −21.1 dBm — the
short form's margins within 0.02 dB; Monte Carlo 200 runs: supply current 8.02 ± 0.29 mA (max
8.73 mA), NF at 1.75 GHz 0.817 ± 0.005 dB (max 0.832), S21 ≥ 19.2 dB.
The current spread (3.6 % σ, 1.7 % in the N=32 design) is not yet broken down; a likely part is
the short RB (rhigh w=0.5u l=2.6u) against RBREF, since the ≈ 84 mV base drop they cancel is
sensitive to their mismatch, and the smaller IREF (125 µA) in the nmos pair.

S22 (not a spec row): −3.7 dB typ.  `make lna-layout` builds the layout of exactly this design
(`python -m ixla.blocks.lna.layout`, values of `lna_design.yaml`) and runs DRC and LVS.
Monte Carlo (mismatch libs, seed 12345, 20 runs, typ): supply current (incl. IREF) 8.05 ± 0.31 mA
(max 8.61 mA), NF at 1.75 GHz 0.818 ± 0.005 dB (max 0.827), S21 ≥ 19.4 dB.

Noise budget (typ, `.noise` per-device contributions integrated over 1–2 GHz, referred to the
50 Ω source at T0): F − 1 = 0.22 → 0.86 dB: feedback resistor RF 0.118, input array Q1 0.091,
base feed RB 0.010, cascode 0.003, RC 0.003, the rest < 0.001.  RF is still half of the excess
noise: its share is set by the loop gain gm·(RC ∥ 50 Ω) and by how far Rin may sit above the
source (S11 ≤ −10 dB allows Rin ≤ ~1.9·Rs).

### How NF typ went from 1.08 dB to 0.885 dB
| step | NF typ (.noise) | worst other row |
|---|---|---|
| previous: N=32, IC 8 mA, RF 700, 6-element match | 1.08 | S21 slow 15.13 |
| N=64 at the same 8 mA (half the base/emitter resistance, 125 µA per unit nearer the gm peak), 8-element match re-optimised | 0.885 | supply fast 9.82 mA (IREF counted), but the bias resistors N·RB = 1.28 MΩ rhigh made the layout 0.116 mm² |
| RM2 800 → 3 k, mirror L 0.5 → 1 µm (MN2's VDS nearer MN1's: fast current 9.82 → 9.2 mA) | 0.89 | area |
| RB 20 k → 7 k rhigh w=0.5u, N·RB split in ≤ 60 µm pieces, CB 5 → 1 pF, CD 3 → 2 pF | 0.91 | area 0.0279 mm² |
| RF 700 → 800, match re-optimised, RM2 4.5 k | **0.885** | all rows met |

Trade measured on the way (cell + optimised 8-element match, .sp NF → T0): RF 650 / 700 / 800 / 900:
0.93 / 0.91 / 0.88 / 0.97 dB (RF ≥ 900 cannot hold S11 ≤ −11 dB at slow/fast); RC 120 with RF 800: same NF,
+0.5 dB S21; NC 16: −0.015 dB (costs area); COUT 5 pF: no NF gain; RB 5 k: +0.04 dB; RB 10 k would
leave NF 0.90 but the area at 0.0295 mm².  VCC 3.0 V with RC 150–200 gave no better NF than
2.5 V at the same S11.

## Benches
| bench | measures |
|---|---|
| sp_lna.cir | .sp with noise through the match: S11, S21, S22, NF(sp) in band; the same bench with a DC block in place of the match, 0.05–20 GHz: μ, μ′, K, \|Δ\| of the cell |
| noise_lna.cir | .noise at 50 Ω through the match; Rs at circuit T, F(T0) = 1 + (vn² − 4kTRs)/(4kT0Rs) |
| op_lna.cir | supply current (VCC + IREF), V(IREF), VCE of every npn13G2 and VDS of the nmos (from the device list) |
| tran_lna_p1db.cir | 2 GHz transient power sweep, fundamental by DFT over the last whole periods |
| mc_lna_bias.cir | mismatch MC (fixed seed): supply current (+ IREF), V(IN), NF and S21 at 1.75 GHz per run |

Pitfalls found:
- Stability through an ideal lossless match: far above the band the low-pass ladder reflects totally
  (|S11| = 1 at ~17 GHz), and μ of the cascade becomes 0/0 (the long form read μ = −2.5 there; the
  short form's 12 points/decade missed it).  μ is invariant under lossless embedding at the other port,
  so the bench computes μ and μ′ of the cell itself between 50 Ω ports.
- Bias resistors N·RB grow with N: 1.28 MΩ rhigh (w=1u: 940 µm long) set the layout height to 569 µm
  (0.116 mm²) — the N=32 design was 0.116 mm² too.  `resistor_chain` splits them.
- The stacked bias needs nodesets (`v(iref) v(xdut.nr) v(xdut.nb) v(in) v(xdut.x1) v(xdut.col)`);
  several variants (RB 10 k with w=1u chains, mirror w=20u) still hit "Dynamic gmin stepping failed"
  (true gmin stepping then converges, but the runner treats the warning as fatal).  Re-check
  convergence after any change of the bias values.
- ngspice's `.sp` noise NF differs from the T0-corrected `.noise` away from 27 °C (slow 1.04 vs 1.37 dB):
  the spec uses `.noise`; in `.control`, a vector named `nf` clashes with the `.sp` vector `NF`
  (case-insensitive); `sp lin 2` yields one point (use 3); PyYAML reads `6.0e3` as a string.

## Tape-out rows and conditions (issue 11)

### PVT matrix as data
`spec/lna.yaml` `pvt:` defines the matrix a designer signs off: every combination of the device
corners the cell uses — npn13G2 `hbt_typ/wcs/bcs`, lv nmos of the bias mirror `mos_tt/ss/ff` (the
cell has no pmos, so `mos_sf`/`mos_fs` equal `ss`/`ff` for it), rppd/rhigh `res_typ/wcs/bcs`, cmim
`cap_typ/wcs/bcs`, mixed ones included (e.g. `wsbb`: hbt_wcs with mos_ss, res_bcs, cap_bcs) —
× {−40, 27, 125} °C × {0.9, 1.0, 1.1}·VCC: 729 corners, named `<hbt><mos><res><cap>_<T>C_<k>V`
(t typ/tt, w wcs, b bcs, s ss, f ff).  The long form (`make lna-pvt`) runs all of them through
`benches/pvt_lna.cir` (one ngspice run per process corner and temperature: the models load once,
three copies of the cell serve the band S-parameters + operating point, the 0.05–20 GHz stability
sweep and `.noise`), on the schematic and on the reduced extracted netlist, writes
`build/results/lna_pvt_<view>.json` deck by deck, and records per row and view the corner of least
margin in `spec/worst/lna.yaml` (generated, committed).  Those corners join the named ones when the
spec is loaded, so the short form (CI) runs typ + slow + fast + the IREF window's ends + the recorded
worst corners, and the checker and the datasheet name the worst corner of every row.

Cost, measured today on a shared, loaded machine (load 50 on 8 cores): a deck at −40 or 27 °C takes
~1–2 min; at 125 °C each operating point needs gmin stepping ("The temperature limiting function
received NaN": the kit's HBT self-heating network at 125 °C ambient), 1–2 min per analysis even for a
lone op bench, so a 125 °C deck takes ~20 min.  Nodesets on the bias nodes and on the HBT thermal
nodes did not help.  The 125 °C third of the matrix (243 corners) did not fit in this session: the
recorded matrix covers −40 and 27 °C on the schematic; 125 °C is covered by the named corners `slow`
(`wsww_125C_0.9V`) and `slow_iref_lo`, and the extracted view by the short form at every recorded
corner.  Completing it (`make lna-pvt` on an idle machine, ~40 min per view) is listed in the report.

### New rows: hand analysis of their limits
- **IIP3 at 2 GHz** (two tones 1.95/2.05 GHz, −40 dBm each, `benches/tran_lna_iip3.cir`): the brief
  gives no figure.  For a third-order (memoryless) nonlinearity IIP3 − P1dB = 9.6 dB, so the P1dB
  row's limit (−25 dBm) implies **IIP3 ≥ −15 dBm**, the limit used.  Measured typ −11.7 dBm
  (P1dB −21.1 dBm: 9.4 dB apart, as the model says); IM3 slope 2.98 between −40 and −35 dBm.
- **Reverse isolation S12** (worst in band): in the cascode the reverse path is the shunt feedback
  RF + CF from the collector node to IN.  Port 2 drives the collector node through COUT into
  RC ∥ (RF + R_in) ≈ 100 ∥ 850 ≈ 90 Ω: v_col/v_s ≈ 90/140 = 0.64; RF then divides into the ~50 Ω
  at IN: ≈ 50/850 = 0.059; S12 ≈ 2·0.64·0.059 ≈ 0.075, **−22.5 dB**.  Limit **≤ −20 dB** (the hand
  estimate with 2.5 dB for the match's transformation and parasitics).  Measured −25.5 dB worst
  over −40/27 °C of the matrix.
- **S22** (stated, not matched: the cell has no output match): Z_out at the collector ≈ RC ∥ the
  feedback's active output resistance (RF + R_s)/(g_m R_s) ≈ 100 ∥ 57 Ω ≈ 36 Ω, in series with COUT
  (4 pF: −j80 Ω at 0.5 GHz).  At the band's low edge |Γ| = |36 − j80 − 50|/|36 − j80 + 50| ≈ 0.69:
  **−3.2 dB**, the limit's origin: **S22 ≤ −3 dB** (VSWR < 6) is stated; a larger COUT (area) or an
  output match would improve it.  Measured −3.7 dB typ, −2.9 dB worst (tttb_−40C_1.1V): not met
  there, in the unmet list.

### Statistics
`benches/mc_lna.cir`: per run the supply current and, over the band, the worst S21, S11, NF and S12;
the rows `*_mc` hold at mean ± 3σ on the worse side.  At typ the kit's statistical process sections
(`<dev>_typ_stat` of cornerHBT/MOSlv/RES/CAP.lib) are combined with its mismatch model files (the kit
ships the two only separately; `benches.stat_mismatch_block()` takes each `_stat` section and swaps
its plain model include for the `_mismatch` one).  NF in the MC is ngspice's `.sp` noise, shifted by
the `.noise` − `.sp` difference at the corner's nominal point (`.sp` uses the circuit temperature).
The kit's HBT mismatch is a 10 % area factor per instance independent of emitter size (the kit notes, "Mismatch"), so
its share is pessimistic.  The kit's mismatch cap_cmim has no `m` parameter: the benches drop an
`m=1` from cap_cmim instances for the MC runs (`benches.mismatch_netlist`; kpex writes one).
Short form 20 runs, long form 200, seed 12345.

### Bias interface
The IREF pin takes 125 µA **± 15 %** at every temperature and supply, the source's drift included
(a source trimmed to nominal may drift by up to ±900 ppm/K about 27 °C).  Every row is checked at the
window's ends where each end hurts: `slow_iref_lo` (0.85·IREF at the slow corner: gain, S11, NF) and
`fast_iref_hi` (1.15·IREF at the fast corner: supply current, VCE); `make sim-lna-iref` sweeps the
supply current over 0.5–1.5·IREF at typ/slow/fast (datasheet).

### Resistor self-heating and current density (issue 11)
**Switch.**  The HBTs' self-heating is the kit's default (npn13G2 `selft=1`).  The kit's poly
resistors (rppd/rhigh/rsil, model r3_cmc) carry an electrothermal switch `sw_et`, 0 by default.
The design record's `params.res_self_heating: true` (ixla/blocks/lna/design.yaml; default false,
so the generated chips' records are as signed off) puts `sw_et=1` on every kit resistor of the
SPICE netlist (`Device.sim`, never the CDL: LVS compares w, l, m only, and the kit's LVS netlist
has no such parameter); the benches add it to an extracted netlist's resistor instances
(`<name>.et.spice` beside it), so both views run with it.  The op bench (benches/op_lna.cir)
lists every OSDI device's `ibody`, `dt_et` (the r3_cmc thermal node `dt`) and `power`
(`show n : ibody dt_et power > res.txt`); `ixla.signoff.res_rating` turns them into per-resistor
figures in build/results/lna_<view>.json (`resistors`) and the rows' worst figures.

**Rating and its source.**  The kit's process specification,
the kit's SG13G2 process specification, Rev. 1.2 (2023-12-20), read with
`pdftotext -layout` (Debian poppler-utils):

| device | rating | where |
|---|---|---|
| rppd | **IMRPPD 1.2 mA/µm** of width, 11 years at 105 °C | §2.8 Rppd, p. 11 |
| rhigh | **IMRHIGH 0.6 mA/µm** of width, 11 years at 105 °C | §2.9 Rhigh, p. 12 |
| rsil | "limited by contacts": JMAXCNT 0.3 mA per contact (§2.15, p. 16); Ixla reads it as 0.3 mA per 0.34 µm contact pitch of the head (0.88 mA/µm) | §2.7 Rsil, p. 10 |

The width is the drawn `w` (the netlist's and the layout's).  The kit's PCells draw each head as one
contact bar (ContBar) across the width; the spec rates square contacts only, so no separate head
check is made for rppd/rhigh: their device rating includes their heads.  The same spec has the
metal and via ratings (§2.15: Metal2–5 2 mA/µm, Metal1 1 mA/µm, Via1–4 0.4 mA per via); the LNA's
own routing is not checked against them here (below).

**Rows** (spec/lna.yaml, every corner, schematic and extracted):
`res_current_density` = max over the resistors of I/(w·rating) ≤ 100 %;
`res_temp_rise` = the largest `dt` of any resistor ≤ **25 K**.  The brief gives no figure for
either.  The 25 K: the kit's temperature coefficients are extracted for −40…125 °C (process spec
§1.2, p. 6) and the resistor ratings hold at 105 °C: at the 125 °C corners every K of rise is outside
both, so the body stays within 25 K of the die (150 °C at the hot corner; rppd's TC1 of
170 ppm/K makes 25 K a 0.4 % change of RC).  The r3_cmc thermal model is a lumped conductance to
ambient (below) that does not couple into the HBT arrays beside RC: a resistor tens of kelvin
hotter than its neighbours is not something the benches would see.

**Hand analysis of the thermal resistance.**  r3_cmc's conductance to ambient is
g_th = gthp·p + gtha·a with a = l·w_eff (µm²), p = 2(l + w_eff) (µm) and, for rppd/rhigh/rsil alike,
gtha = 6 µW/(K·µm²), gthp = 2 µW/(K·µm) (resistors_mod.lib).  RC at w = 4 µm, l = 1.27 µm:
a = 5.1 µm², p = 10.6 µm, g_th = 51.6 µW/K, R_th = 19.4 kK/W; 6.07 mW at typ → 117.6 K, as measured
(the op point's `rth` 19 369 K/W).  Per area, R_th·a ≈ 1.7·10⁵ K·µm²/W once the area term leads.
At fixed R = 100 Ω, l = (R − 2·35 Ω·µm/w)·w/260 Ω grows with w, so the body area grows as ≈ w²/2.6:

| w (µm) | l (µm) | a (µm²) | g_th (µW/K) | rise at 8.52 mW (fast_iref_hi) | J at 9.72 mA | cell area (RC on its side for w ≥ 6) |
|---|---|---|---|---|---|---|
| 4 | 1.27 | 5.1 | 51.6 | 165 K | 2.43 mA/µm (203 %) | 0.02898 mm² (upright) |
| 8 | 2.81 | 22.5 | 178 | 48 K | 1.22 mA/µm (101 %) | 0.02896 mm² |
| 10 | 3.575 | 35.8 | 269 | 32 K | 0.97 mA/µm (81 %) | 0.02908 mm² |
| 12 | 4.345 | 52.2 | 378 | 22.5 K | 0.81 mA/µm (68 %) | 0.02920 mm² |
| **13** | **4.73** | **61.5** | **440** | **19.4 K** | **0.75 mA/µm (62 %)** | **0.02927 mm²** |
| 14 | 5.115 | 71.6 | 506 | 16.8 K | 0.69 mA/µm (58 %) | 0.02933 mm² |

The current density alone needs w ≥ 8.1 µm (9.72 mA at fast_iref_hi, the IREF window's high end);
the 25 K limit at the worst corner needs w ≥ 11.5 µm.  **RC = 100 Ω rppd, w = 13 µm, l = 4.73 µm**
(`params.wrc`), 5.6 K below the limit at the worst corner.  Upright, RC's width would widen row B
one for one (w = 13: 0.0304 mm², over the 0.030 row); the layout generator lays a resistor at
least 6 µm wide on its side (`RES_LIE_W`, terminal a left, b right), so row B grows by its length
only: 179.99 × 162.60 µm = 0.0293 mm² (was 178.20 × 162.60, 0.0290), DRC clean (full deck, no
density), LVS match.  RC's model capacitance (r3_cmc ca = 90 aF/µm², cp = 25 aF/µm per terminal)
grows from ≈ 0.5 fF to ≈ 3.7 fF at the collector, beside COUT (4 pF into 50 Ω) and the cascode
array's own collector capacitance: no visible change expected on S21/S11/NF.

**Measured: RC at every corner** (schematic, `python -m ixla.signoff.res_rating
build/results/lna_sch.json`; before: the same op bench with w = 4 µm and sw_et=1)

| corner | ambient °C | I(RC) mA | P before / after mW | J before (of rating) | rise before | J after (of rating) | rise after | next hottest resistor |
|---|---|---|---|---|---|---|---|---|
| typ | 27 | 7.79 | 6.07 / 6.08 | 1.95 (162 %) | 117.6 K | 0.60 (50 %) | 13.8 K | 0.46 K (RD1) |
| slow | 125 | 7.10 | 5.51 / 5.61 | 1.78 (148 %) | 106.7 K | 0.55 (46 %) | 12.7 K | 0.57 K |
| fast | −40 | 8.62 | 6.80 / 6.70 | 2.16 (180 %) | 131.7 K | 0.66 (55 %) | 15.2 K | 0.57 K |
| slow_iref_lo | 125 | 6.10 | 4.05 / 4.14 | 1.52 (127 %) | 78.5 K | 0.47 (39 %) | 9.4 K | 0.42 K |
| fast_iref_hi | −40 | 9.72 | 8.65 / 8.52 | 2.43 (203 %) | 167.5 K | 0.75 (62 %) | **19.4 K** | 0.58 K |
| wsbb_27C_0.9V | 27 | 7.30 | 4.88 / 4.83 | 1.83 (152 %) | 94.4 K | 0.56 (47 %) | 11.0 K | 0.45 K |
| wsww_27C_0.9V | 27 | 7.35 | 5.85 / 5.91 | 1.84 (153 %) | 113.3 K | 0.57 (47 %) | 13.4 K | 0.51 K |
| bfbt_-40C_1.1V | −40 | 8.62 | 6.80 / 6.70 | 2.16 (180 %) | 131.7 K | 0.66 (55 %) | 15.2 K | 0.57 K |
| bfww_-40C_1.1V | −40 | 8.49 | 7.80 / 7.84 | 2.12 (177 %) | 151.0 K | 0.65 (54 %) | 17.8 K | 0.53 K |
| wsbt_27C_1.1V | 27 | 7.59 | 5.27 / 5.22 | 1.90 (158 %) | 102.2 K | 0.58 (49 %) | 11.9 K | 0.66 K |
| wsbw_27C_0.9V | 27 | 7.30 | 4.88 / 4.83 | 1.83 (152 %) | 94.4 K | 0.56 (47 %) | 11.0 K | 0.45 K |
| bfbb_-40C_1.1V | −40 | 8.62 | 6.80 / 6.70 | 2.16 (180 %) | 131.7 K | 0.66 (55 %) | 15.2 K | 0.57 K |

Every other resistor carries ≤ 0.16 mA (RD1, RD2, RM2 at 1 µm: ≤ 13 % of the rating; RB, rhigh
0.5 µm: ≤ 3.3 %) and runs < 0.7 K warm.  RF and ROUT carry no DC current (CF and COUT block it).
**Extracted view** (`make sim-lna-pex`: the reduced extraction with sw_et=1 added to its 13 kit
resistors, `lna_n64.pex_red.et.spice`): RC's rise 13.65 K at typ, worst **19.18 K** at fast_iref_hi
(62.1 % of the rating); per corner within 0.2 K of the schematic's (9.26–19.18 K).  Every other
resistor as in the schematic.

**Rows before → after** (`ixla check --block lna`; before: docs/datasheet.md of commit debc00a,
RC w = 4 µm without sw_et; after: RC w = 13 µm on its side, sw_et=1 on every resistor, both views,
short form, typ + the 11 named/recorded corners).  No row moves by more than 0.07 dB, 0.01 mA or 0.012 V
outside the area (+0.0003 mm²), as expected: the self-heating shifts RC by its TC1 × rise (0.2 %),
the larger body adds ≈ 3 fF at the collector.  The same ten checks fail as before (spec/unmet.yaml, values
updated); the two new rows pass at every corner of both views: 255 of 265 checks.

| row | sch typ before → after | sch worst before → after | pex typ before → after | pex worst before → after |
|---|---|---|---|---|
| gain_s21 | 17.31 → 17.31 | 15.38 (slow_iref_lo) → 15.45 (slow_iref_lo) | 17.08 → 17.08 | 15.12 (slow_iref_lo) → 15.18 (slow_iref_lo) |
| nf_typ | 0.912 → 0.9125 | 0.912 (typ) → 0.9125 (typ) | 0.9461 → 0.9463 | 0.9461 (typ) → 0.9463 (typ) |
| nf_all | 0.912 → 0.9125 | 1.447 (slow_iref_lo) → 1.447 (slow_iref_lo) | 0.9461 → 0.9463 | 1.519 (slow_iref_lo) → 1.519 (slow_iref_lo) |
| supply_current | 8.189 → 8.19 | 10.18 (fast_iref_hi) → 10.19 (fast_iref_hi) | 8.14 → 8.142 | 10.14 (fast_iref_hi) → 10.14 (fast_iref_hi) |
| area | 0.02898 → 0.02927 | 0.02898 (layout) → 0.02927 (layout) | 0.02898 → 0.02927 | 0.02898 (layout) → 0.02927 (layout) |
| s11 | -15.86 → -15.84 | -9.17 (slow_iref_lo) → -9.221 (slow_iref_lo) | -16.7 → -16.66 | -9.152 (slow_iref_lo) → -9.183 (slow_iref_lo) |
| stability | 1.045 → 1.045 | 1.04 (bfww_-40C_1.1V) → 1.04 (bfww_-40C_1.1V) | 1.045 → 1.045 | 1.04 (bfww_-40C_1.1V) → 1.04 (bfww_-40C_1.1V) |
| vce_max | 0.8995 → 0.8976 | 1.099 (wsbt_27C_1.1V) → 1.107 (wsbt_27C_1.1V) | 0.8823 → 0.8824 | 1.014 (wsbt_27C_1.1V) → 1.026 (wsbt_27C_1.1V) |
| p1db_in | -21.11 → -21.11 | -21.11 (typ) → -21.11 (typ) | -20.59 → -20.6 | -20.59 (typ) → -20.6 (typ) |
| iip3 | -11.66 → -11.66 | -11.66 (typ) → -11.66 (typ) | -11.6 → -11.56 | -11.6 (typ) → -11.56 (typ) |
| s12 | -25.9 → -25.9 | -25 (slow_iref_lo) → -24.95 (slow_iref_lo) | -26.49 → -26.49 | -25.72 (slow_iref_lo) → -25.68 (slow_iref_lo) |
| s22 | -3.729 → -3.73 | -2.489 (fast_iref_hi) → -2.478 (fast_iref_hi) | -4.448 → -4.438 | -3.213 (fast_iref_hi) → -3.194 (fast_iref_hi) |
| res_current_density | new → 49.96 | new → 62.33 (fast_iref_hi) | new → 49.66 | new → 62.05 (fast_iref_hi) |
| res_temp_rise | new → 13.81 | new → 19.35 (fast_iref_hi) | new → 13.65 | new → 19.18 (fast_iref_hi) |
| gain_s21_mc | 16.32 → 16.29 | 15.15 (wsbb_27C_0.9V) → 15.11 (wsbb_27C_0.9V) | 16.13 → 16.09 | 15.11 (wsbb_27C_0.9V) → 15.08 (wsbb_27C_0.9V) |
| nf_mc | 0.9835 → 0.984 | 1.102 (wsbb_27C_0.9V) → 1.103 (wsbb_27C_0.9V) | 1.02 → 1.02 | 1.145 (wsbb_27C_0.9V) → 1.146 (wsbb_27C_0.9V) |
| nf_typ_mc | 0.9835 → 0.984 | 0.9835 (typ) → 0.984 (typ) | 1.02 → 1.02 | 1.02 (typ) → 1.02 (typ) |
| s11_mc | -13.5 → -13.48 | -11.84 (wsww_27C_0.9V) → -11.86 (wsww_27C_0.9V) | -12.95 → -12.96 | -11.73 (wsww_27C_0.9V) → -11.75 (wsww_27C_0.9V) |
| supply_current_mc | 9.13 → 9.131 | 9.888 (bfbt_-40C_1.1V) → 9.888 (bfbt_-40C_1.1V) | 9.171 → 9.173 | 10.05 (bfbt_-40C_1.1V) → 10.05 (bfbt_-40C_1.1V) |

Commands: `make sim-lna` (schematic, 12 min on 2 cores of a loaded machine), `make sim-lna-pex`
(layout, LVS, kpex extraction, reduction, post-layout benches, pre/post report: 23 min),
`make lna-layout` (DRC 0, LVS match), `python -m ixla.signoff.res_rating build/results/lna_sch.json
build/results/lna_pex.json` (per resistor and corner; exit 1 on a resistor over its rating),
tests/test_lna_selfheat.py.

**Not done here.**  The routing that carries RC's current is not checked against the metal ratings
the same spec gives (§2.15: Metal2–5 2 mA/µm for w > 0.3 µm, Via1–4 0.4 mA per via): RC's Metal3
drops (≈ 0.6–1 µm wide) and the 2 µm VCC/col Metal4 tracks carry 8–10 mA; ixla/layout/em_rules.yaml
(used by the HBT arrays) says the kit ships no such table, which it does (this PDF).  The generated
chips keep `wrc: 4.0e-06` from the generator: by hand at the input array's IC, lna_wb (160 Ω, 8.6 mA: 2.15 mA/µm, 179 %) and
lna_2g4 (280 Ω, 4.9 mA: 1.23 mA/µm, 103 %) exceed the rppd rating at typ, lna_gnss (3.1 mA) does not; their records are
re-signed by their owner (the generator's fixed 4 µm is the place to fix).

### Margins (issue 11 targets) — measured post-layout, short form
| target | measured | where |
|---|---|---|
| NF typ margin ≥ 0.1 dB | 0.054 dB (0.946 dB); MC mean + 3σ 1.02 dB (fails 1.0) | extracted, typ |
| gain margin ≥ 0.5 dB at the worst PVT corner | 0.59 dB at wsbb_27C_0.9V; 0.12 dB at slow_iref_lo (IREF −15 %); MC mean − 3σ 0.11 dB | extracted |
| S11 margin ≥ 1 dB at the worst PVT corner | 2.79 dB at wsww_27C_0.9V; −0.85 dB (fails) at slow_iref_lo; 0.50 dB at slow | extracted |
| μ | 0.040 at bfww_−40C_1.1V | both views |
None of the three targets holds everywhere; the fixes (a match fitted over the IREF window's ends,
0.1 dB more NF margin from the RF/N trade, COUT/output match for S22) change the design and its
layout and were not started in this session.

### Not done in this session (issue 11 steps 6, 7 and the rest of 1)
- PVT matrix at 125 °C (243 corners) and on the extracted netlist: machinery in place
  (`make lna-pvt`, `--resume`), not run to the end here (cost above).
- Package model, split grounds, decoupling and ESD: built (section "Package, grounds, decoupling
  and ESD" above); an ESD strike bench and an active rail clamp are not.
- Adopting a lower-loss input network (the section below recommends hp6: real-parts NF typ
  1.17 dB against the stated network's 1.60 dB) means re-signing the LNA post-layout: not done.

### External match with real parts
**The figures of this section and the alternative networks were measured and fitted on the cell
before its package model, ESD diodes and output snubber (issue 22)**; on today's cell the datasheet's
`match_parts` section recomputes them (`make lna-match-parts`), and there the recommended hp6 no longer
saves NF (lossy NF typ 1.40 dB against the stated network's 1.26 dB).  Refitting the alternatives is
listed unbuilt in spec/unmet.yaml: the fit holds S11 ≤ −10 dB with ideal parts at every corner and
view, which the stated network itself misses post-layout at the slow corner.
The rows stay signed off with the stated ideal network (design.yaml `match`).  `make lna-match-parts`
(`python -m ixla.blocks.lna.match_parts --pex build/cells/lna_n64/lna_n64.pex_red.spice --validate`, 30 s,
at most 2 ngspice runs at a time) evaluates it and the alternatives of
`ixla/blocks/lna/parts/match_parts.yaml` with real parts, writes build/results/lna_match_parts.json
(datasheet section `match_parts`) and `docs/img/lna_match_parts.png`.

- **Parts (data, match_parts.yaml):** Q_L = 50 and Q_C = 200 at 2 GHz as a series resistance per part,
  R(2 GHz) = ωL/Q_L or 1/(ωC·Q_C), scaled as **R ∝ √f** (conductor loss with skin effect: a chip
  inductor's Q rises across 0.5–3 GHz below its self-resonance; constant Q would understate the loss
  below 2 GHz — it gives 1.602 against 1.603 dB for the stated network, 1.184 against 1.170 dB for
  hp6, because the worst NF sits at 3 GHz).  Parts at the corner's temperature.  Tolerance ±2 % on
  every value: all 2^n combinations (worst) and 200 uniform draws, seed 11 (mean + 3σ).
- **Model:** the cell's S-parameters and noise parameters from ngspice `.sp` at each of the 12 corners
  of spec/lna.yaml (at the corner's IREF) on the schematic and the reduced extracted cell; the ladder
  and the cell cascaded as ABCD, noise in the chain correlation form (a series branch adds 4kT·Re Z, a
  shunt branch 4kT·Re Y, the cell its (NFmin, Rn, Γopt) matrix); NF at T0 as the rows.  With Q → ∞ it
  is `match.cascade` to 1e-14 dB.  Against ngspice at typ (stated ladder with its real resistors,
  `.sp` and `.noise`): NF within 0.0013 dB at every point, S21 within 0.0014 dB, the band's worst
  S11 within 0.004 dB (pointwise 0.2 dB in the −24 dB notch, a 1.5e-3 difference of |S11| that ideal
  parts show as well: ngspice and the cascade differ by ~1e-4 per reactive part; a resistor alone
  agrees to 1e-9).

| network (source → IN) | series L | ideal NF typ / S11 worst / S21 worst | real parts NF typ / S11 worst / S21 worst | ±2 % worst NF typ / S11 | NF worst corner, real parts |
|---|---|---|---|---|---|
| stated: L 2.19 nH, C‖ 1.38 pF, L 4.79 nH, C‖ 1.38 pF, L 4.79 nH, C 17.4 pF | 11.8 nH | 0.946 / −9.16 / 15.17 | **1.603** / −9.13 / 15.08 | 1.658 / −8.64 | 2.31 dB |
| **hp6**: C 13.3 pF, L‖ 19.7 nH, L 1.46 nH, C‖ 0.962 pF, L 3.72 nH, C 13.6 pF | 5.2 nH | 0.958 / −9.21 / 15.24 | **1.170** / −9.35 / 15.00 | 1.184 / −9.13 | 1.78 dB |
| lp6: the stated ladder fitted for real parts | 10.6 nH | 1.000 / −9.27 / 15.17 | 1.419 / −9.19 / 15.09 | 1.457 / −9.07 | 2.07 dB |
| lp4: L 3.53 nH, C‖ 1.08 pF, L 5.93 nH, C 11.1 pF (S11 held at −9.0 dB only) | 9.5 nH | 1.019 / −9.00 / 15.15 | 1.425 / −9.00 / 15.08 | 1.482 / −8.79 | 2.08 dB |
| hp4: C 10.5 pF, L‖ 26.1 nH, L 2.29 nH, C 100 pF (S11 held at −8.5 dB only) | 2.3 nH | 1.004 / −8.50 / 15.35 | 1.077 / −8.50 / 15.17 | 1.086 / −8.33 | 1.66 dB |

(typ: the worse of schematic and extracted, i.e. extracted; worst: every corner and view, where the
IREF window's slow end sets S11 and S21 — the stated network's −9.16 dB there is in spec/unmet.yaml.)

- **Penalty of the stated network:** NF typ +0.657 dB (0.946 → 1.603 dB), +0.79 dB at slow; the
  inductors alone +0.44 dB, the capacitors alone +0.22 dB (its shunt C sit at high node voltage near
  the ladder's cutoff, where the loss peaks at 3 GHz); Q_L 80 would still leave 1.44 dB.  With real
  parts it breaks NF typ ≤ 1.0 dB and NF ≤ 1.8 dB at every corner (2.31 dB at slow_iref_lo).
- **Fits** (`--fit NAME`, match.optimise with a lossy-figure hook): minimise the real-parts NF typ
  with S11 ≤ −10.5 dB and S21 ≥ 15.5 dB at every corner and view, ideal and lossy, or the stated
  network's own figure where that is worse, and ideal NF typ ≤ 1.0 dB.  No 4-element ladder holds S11
  at every corner (S11 minimax alone: −9.2 dB for L–C–L–C, so lp4/hp4 are fitted with S11 relaxed).
- **Recommendation: hp6** — a high-pass L section (series C, shunt L to ground on the source side of
  the DC block) in place of the first low-pass section, then two low-pass sections: less than half
  the series inductance, real-parts NF typ **1.170 dB, 0.433 dB below the stated network** (0.52 dB
  at slow and at slow_iref_lo), NF ≤ 1.78 dB at every corner (meets the 1.8 dB row with real parts,
  the stated network does not), ±2 % costs 0.014 dB (stated 0.055 dB); ideal NF typ +0.012 dB and
  ideal S21 worst +0.07 dB against the stated network.  Its costs: S11 margin at the fast/cold
  corners drops from 3.5–5.7 dB to 0.55–2.2 dB (still ≤ −10.5 dB ideal), S21 with real parts 15.00 dB at
  slow_iref_lo (14.96 dB at the ±2 % worst; the stated network 15.08 / 15.07 dB), and the shunt L
  grounds the RF input for DC.  No network found meets NF typ ≤ 1.0 dB with Q_L 50 parts; hp4 comes
  closest (1.077 dB) at S11 −8.5 dB.  Adopting hp6 means re-signing the LNA with it (not done here).
