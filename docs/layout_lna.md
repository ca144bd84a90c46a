# LNA layout: leaf cells and lna_n<N>

## Leaf cells (`ixla/layout/`)
| generator | cell name | pins | notes |
|---|---|---|---|
| `nmos_mirror.nmos_mirror(ratio, w, l, nf, split_sources)` | `nmos_mirror_r4_w2_l0p5_nf2[_ss]` | iref, iout (Metal2); vss (Metal1, p-tap); sref, sout (Metal1) when split | kit `nmos` PCells (ref: w, nf fingers; out: ratio·w, ratio·nf fingers), poly gate bar with contacts, diode connection by Via1 at the gate bar, p-tap strip under the row (LU.b) |
| `resistor.resistor(kind, w, l)` | `rppd_w1_l5`, `rhigh_…`, `rsil_…` | a (bottom), b (top), Metal2 | kit PCell, Via1 arrays on its Metal1 heads; `resistance()` / `length_for()` call the kit's own CbResCalc |
| `capacitor.capacitor(w, l)` | `cmim_w10_l10` | bot, top (Metal3, below the cap) | kit cmim; a Metal5 tab of the lower plate and a TopMetal1 tab of the upper plate (TopVia1 onto a Metal5 island) stacked down to Metal3; `capacitance()` / `side_for()` by the kit's CbCapCalc; w ≥ 8 µm |

Each has a CDL writer from the same parameters (`mirror_cdl`, `resistor_subckt`, `cap_subckt`;
kit LVS forms `M d g s b sg13_lv_nmos w= l= ng=`, `R a b sub rppd w= l= m= b=`,
`C top bot cap_cmim w= l= m=`).  `python -m ixla.layout.leaves OUTDIR KIND key=value…` writes
GDS + CDL.  Routing helpers in µm (boxes, straight/L routes, via arrays, via stacks from
Activ/GatPoly up to TopMetal1, pins, p-tap strips) are in `ixla/layout/route.py`.

## lna_n<N> (`ixla/blocks/lna/layout.py`)
Built from `ixla.blocks.lna.netlist.devices()`: row B (input and cascode arrays with E facing up,
resistors, mirror, bias HBTs) under a channel of Metal4 tracks, one per net; row A of MIM
caps above.  Row-B pins drop on Metal3, cap pins on Metal5, so the rows never cross.  Q1's
emitter line is its full emitter-bus width onto the GND track (the lowest, 3 µm), with the GND
pin right above it (`PIN_AT`); IN is the next track and its pin a Metal4 plate on Q1's base bus.
Q1 is flipped top-down (B bus left, C bus right) so that its collector bus faces the cascode's
emitter bus; Q1's B and C buses and Q2's B and C buses are stacked Metal2+Metal3+Metal4 over
their whole length with a drop as wide as the bus (`STACKED_BUS`; the 1 µm base buses widened
by 3 µm).  The caps are ordered CF, CD (cascode-base decoupling, over Q1/Q2), COUT, CB
(`CAP_ORDER`).  A p-tap strip under row B is tied by Metal1 to every array's ring mesh and to
the mirror's GND tap.  Pins IN OUT VCC GND IREF on Metal4.

### Tape-out form (lna_n64, issue 22)
With split grounds, ESD diodes, the VCC decoupling and the output snubber (docs/lna_design.md,
package, grounds, decoupling and ESD):
- **Grounds**: GNDRF is the first (lowest) track, 3 µm, under Q1's emitter drop, with its pin right
  above it; IN is the next track; GNDB (3 µm) follows.  The substrate taps are GNDB, which
  `layout_cdl` puts on every device's substrate terminal (`substrate_net`); LVS sees GNDRF and GNDB
  as two nets.
- **ESD diodes** (`ixla/layout/diode.py`): `dantenna` (the kit PCell with a p-tap stripe beside
  it), `dpantenna` (the kit PCell with its n-well enlarged to hold an n-tap stripe, the cathode)
  and `dpantenna_string` (the clamp string, each diode in its own well, joined on Metal1); the kit
  PCells' end contacts sit at their Metal1 corners (M1.c1), so the leaves lengthen the Metal1.  The
  diodes stand in one column in row A's band under CD (whose lower plate is GNDB), each net's
  stripes rising on Metal3 to their tracks: no added width or height.
- **CDEC** (8 pF, one 73.03 µm cmim square) lies over row B (`CAP_OVER_B`, the plates leaf
  `capacitor.plates`), right of the input's drops, its Metal5 lower plate on the GNDB track
  through rows of Via4 along its edge; its upper plate leaves on a TopMetal1 line to RDEC, placed
  right of row A.  It covers the bias resistors, RF, ROUT, the mirror and the bias HBTs, not Q1,
  Q2, RB or RC.  Where row B is too narrow for it (a smaller N of the design) it goes to row A
  (`NoRoomOverRowB`: the build is repeated).
- **RSN + CSN** (output snubber) sit in the pocket above CB right of COUT (`CAP_ABOVE`): RSN's OUT
  end on COUT's lower plate by a 1.5 µm Metal5 strap, snx joined locally (no track); else row A/B
  (`NoRoomAbove`).
- Result (at a9b6370, `make lna-layout`): 179.99 × 166.21 µm = **0.02992 mm²**, DRC 0 (full deck,
  no density), LVS match with every device's size.

`make lna-layout LNA_N=8` builds `build/cells/lna_n8/lna_n8.gds` and runs DRC and LVS.

| N | bbox (µm) | area (mm²) | DRC (full deck, no density) | LVS |
|---|---|---|---|---|
| 1 | 164.29 × 146.56 | 0.0241 | 0 | match |
| 8 | 164.29 × 146.56 | 0.0241 | 0 | match |
| 16 | 164.29 × 146.56 | 0.0241 | 0 | match |
| 64 (the design) | 178.20 × 162.60 | 0.0290 | 0 | match |
(before the tape-out form; the chosen design's values with N replaced, as `python -m ixla.blocks.lna.layout N OUTDIR` builds them;
the row of caps and the channel set the size up to N = 16.)

## Pitfalls met
- The LVS CDL must put the HBT substrate terminal on GND: the substrate is one pwell net that
  the GND p-taps tie, so a separate `sub!` cannot match.  `lna.layout_cdl()` does that mapping.
- Leaf pin labels inside the LNA become extra top-level ports ("strict port mode"): the LNA
  strips the labels of Ixla's own leaves, but never those inside kit PCells: the DRC deck
  recognises npn13G2 by its Metal2 pin text "E" (stripping it gave nSDB.e).
- nmos PCell `w` is the total width; a finger width off the 5 nm grid is silently rounded
  down (W=3.99u for w=4, ng=3): the mirror generator refuses such w/nf.
- A klayout `Cell` does not keep its `Layout` alive: keep the layout referenced.
