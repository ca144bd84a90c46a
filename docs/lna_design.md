# LNA at transistor level: lna_n<N> (schematic)

Generator `ixla/lna_netlist.py` (`lna_netlist(n, ic, ...)` → SPICE subckt `lna_n<N>`, `lna_cdl` → CDL with
Q/M/R/C letters, `write` → `build/cells/lna_n<N>/lna_n<N>.{spice,cdl}`); chosen values in
`ixla/lna_design.yaml`; benches in `benches/` run by `ixla/lna_benches.py` (`make sim-lna`,
`make sim-lna-long`, `make sim-lna LNA_VIEW=pex LNA_NETLIST=<file> LNA_CELL=<subckt>` for an extracted
netlist); tests `tests/test_lna_sim.py` (short form, ~10 s).

## Topology
Pins `IN OUT VCC GND IREF`.  Kit devices only (npn13G2 Nx=1 le=0.9u we=0.07u, sg13_lv_nmos, rppd,
rhigh, cap_cmim); no inductor (the kit has no ngspice model for inductor2).

| element | value (design) | role |
|---|---|---|
| Q1 | 32 × npn13G2, C=x1 B=IN E=GND | input array |
| Q2 | 8 × npn13G2, C=col B=vcas E=x1 | cascode |
| RC | 100 Ω rppd w=4u | collector load VCC–col |
| RF + CF | 700 Ω rppd + 2 pF cmim | shunt feedback col–IN (broadband real input) |
| COUT | 4 pF cmim | output coupling col–OUT |
| ROUT | 2 kΩ rppd | OUT–GND: DC path, damps the output below the band (μ > 1 at 50 MHz) |
| RD1/RD2, CD | 6 k / 14 k rppd, 3 pF | cascode base ≈ 0.7·VCC |
| MN1, MN2 | sg13_lv_nmos w=10u l=0.5u ng=2 | current mirror |
| QR1, QREF | 1 unit each, bases through RBR1 = RBREF = N·RB = 640 kΩ rhigh | HBT diodes of the stacked mirror |
| RB | 20 kΩ rhigh | base feed of Q1 from the bias node nb |
| CB | 5 pF cmim | bias-node decoupling |
| RM2 | 800 Ω rppd | drops MN2's drain so the lv nmos stays within ~1.2 V |

Bias: the chip's bias generator **sources IREF = IC/N = 250 µA** into the IREF pin (compliance:
V(IREF) = 1.69 V typ, 2.11 V slow, 1.52 V fast).  IREF flows through the diode MN1 and the HBT
diode QR1.  MN2 (same size, gate on IREF, drain from VCC via RM2) feeds QREF; because the two
stacks VGS+VBE are equal and built alike (same devices, same base resistors), I(QREF) = IREF.  An
nmos mirror alone only sinks current, so the HBT diode is put *under* the nmos source (the stack)
rather than beside it.  Q1 mirrors QREF 32:1 through RB; QREF's base resistor N·RB makes the two
base-current drops equal.  Supply VCC = 2.5 V nominal (2.25 V slow, 2.75 V fast).

## Stated external input match (ideal, fixed values over the whole band)
From the 50 Ω source towards IN: series L 2.60 nH, shunt C 1.29 pF, series L 4.67 nH, shunt C
0.605 pF, shunt L 99.8 nH, series C 14.6 pF (DC block at IN).  Values found by optimising the
ladder on the cell's S-parameters and noise parameters at all three corners together
(worst S11 ≤ −10.5 dB, S21 ≥ 15.5 dB, minimum typ NF), then checked in ngspice.

## Measured (short form, `make sim-lna`, build/results/lna_sch.json), worst over 0.5–3 GHz

| row | limit | typ | slow | fast | worst margin |
|---|---|---|---|---|---|
| S21 min | ≥ 15 dB | 16.21 | 15.13 | 16.54 | +0.13 dB (slow) |
| NF max (.noise, T0-corrected) | ≤ 1.0 typ | **1.08** | – | – | **−0.08 dB: not met** |
| NF max every corner | ≤ 1.8 dB | 1.08 | 1.64 | 0.78 | +0.16 dB (slow) |
| S11 max | ≤ −10 dB | −16.4 | −10.4 | −15.3 | 0.41 dB (slow) |
| μ min 0.05–20 GHz | > 1 | 1.043 | 1.041 | 1.046 | K min 1.10 |
| supply current (VCC) | ≤ 10 mA | 8.57 | 7.73 | 9.38 | 0.62 mA (fast) |
| VCE max of any npn13G2 | ≤ 1.5 V | 1.05 (QREF) | 1.37 (QR1) | 0.99 (Q1) | 0.13 V (slow) |
| input P1dB at 2 GHz | ≥ −25 dBm | −18.9 | – | – | +6.1 dB |
| area | ≤ 0.030 mm² | layout (docs/layout_lna.md) | | | |

S22 (not a spec row): −3.7 dB typ.  IREF (250 µA) is not counted in the supply current.
Monte Carlo (mismatch libs, seed 12345, 20 runs, typ): Icc 8.55 ± 0.14 mA (max 8.87 mA), NF at 1.75 GHz
1.015 ± 0.006 dB, S21 ≥ 18.7 dB.

**NF typ ≤ 1.0 dB is not met: 1.08 dB** (the test is `xfail(strict=True)` so it flips when met).
Cause: the shunt feedback resistor needed for a broadband real input.  Without feedback the cell's
noise is low (NFmin 0.4–0.6 dB) but its input is a high-Q RC; by Bode–Fano no fixed lossless
network reaches S11 ≤ −10 dB over 0.5–3 GHz (best found −7 to −9 dB).  The trade measured on the
cell (N, RF → worst S11 over corners / NF typ, optimised 6-element match):
N=32 RF=700: −10.5 dB / 1.02 dB (model estimate; ngspice 1.08);  N=32 RF=900: −8.9 / 1.13;
N=48 RF=700 (CF=COUT=6 pF): −9.4 / 1.02;  N=48 RF=800: −8.2 / 0.94.  Every design meeting NF typ
≤ 1.0 dB that was found fails S11 at the slow corner.  Not tried for lack of time: N=48–64 with
IC ≈ 9 mA and a 8-element match optimised on the ngspice NF directly.

## Benches
| bench | measures |
|---|---|
| sp_lna.cir | .sp with noise through the match: S11, S21, S22, NF(sp); μ, K, |Δ| from S (0.05–20 GHz) |
| noise_lna.cir | .noise at 50 Ω through the match; Rs at circuit T, F(T0) = 1 + (vn² − 4kTRs)/(4kT0Rs) |
| op_lna.cir | supply current, V(IREF), VCE of every npn13G2 (from the device list) |
| tran_lna_p1db.cir | 2 GHz transient power sweep, fundamental by DFT over the last whole periods |
| mc_lna_bias.cir | mismatch MC (fixed seed): Icc, V(IN), NF and S21 at 1.75 GHz per run |

Pitfalls found: the stacked bias needs `.nodeset v(iref)=1.8` (NaN/gmin-stepping failures otherwise);
ngspice's `.sp` noise NF differs from the T0-corrected `.noise` away from 27 °C (slow 1.26 vs 1.64 dB):
the spec uses `.noise`; in `.control`, a vector named `nf` clashes with the `.sp` vector `NF`
(case-insensitive); `sp lin 2` yields one point (use 3); PyYAML reads `6.0e3` as a string.
