# RC extraction (post-layout netlists)

`make pex GDS=build/x.gds TOP=cell CDL=x.cdl` (or `ixla.signoff.pex.extract(gds, top, cdl)`)
writes `build/pex/<top>/<top>.pex.spice`: `.subckt <top> <ports of .SUBCKT top in the CDL, in
that order>` holding the kit's device instances (`X… npn13G2`, `sg13_lv_nmos`, `rppd`,
`cap_cmim`, called as the kit's ngspice subckts) and the parasitic R and C of the interconnect.
Include it after the kit's `.lib` corners like the schematic netlist; the same benches serve both.

## Method: klayout-pex 2.5D RC, with the npn13G2 emitter window left to the device model

klayout-pex (kpex, PyPI, needs Python 3.12 or newer) runs the kit's LVS, then its analytical 2.5D engine:
R by KLayout's own resistor network extractor (square counting on each wire polygon, vias and
contacts from the kit's per-cut resistances), C from the kit's area, fringe and side-wall
tables (kpex's `ihp-sg13g2` tech, from the kit's stack), distributed onto the R network's
nodes. `make pex-venv` builds `.venv-pex` (`klayout-pex==0.6.12` on `python3.13`, else
`python3.12`, found by name on PATH); `make test` depends on it.  The extraction is the same from
either: lna_n64's netlist from kpex on Python 3.13.5 and on 3.12.1 was byte-identical but for
its run-time line (`python -m ixla.signoff.pex` on the same GDS, 2026-12-17).  Its RC is the
kit's typical interconnect (kpex's process data carries the resistances of
`libs.tech/parasitics/itf/sg13g2_typ.itf`, the kit's only ITF, held by
tests/test_decks_vs_spec.py); every spec corner states it (`rc: typ`) and
`ixla.signoff.pex.check_rc` refuses an extracted run at a corner that names another.

Plain `kpex --mode RC` stops on npn13G2 layouts: "can't model emwind_drw (33/0)". The wrapper
`ixla/signoff/kpex_hbt.py` (run by `.venv-pex/bin/python`) changes two things and nothing else:

1. **EmWind is not a conductor of the network.** In the kit's LVS deck the emitter window
   joins the emitter Metal1 to the emitter (`connect(emwind_drw, metal1_con)`); the window's
   resistance is the emitter contact resistance, which the kit's npn13G2 model holds (RE,
   ≈ 28.5 Ω per unit). So the network stops at the Metal1 over the window: kpex's rule for a
   device terminal on a layer it doesn't know puts the emitter port where the terminal shape
   overlaps the emitter net's conductor most, i.e. the Metal1 patch over the window. The same
   holds for the HBT's collector and base contacts (kpex leaves the Cont inside the HBT out:
   "2 of N shapes not within cont_*"), which are part of the PCell the model describes (rcx, rbx).
2. **Each HBT terminal lands on the device's own Metal1.** A terminal on a layer kpex's tech
   does not know (all three of npn13G2) goes, in kpex, onto the conductor of its net that the
   terminal shape overlaps most. That is a Metal2 strap when the array's straps run over the
   devices (the device's Metal1 bar and its Via1 then drop out of the path), and for the
   collector, whose kit LVS terminal (`npn13G2_tc`) is a 1 nm frame on the device outline,
   often nothing (no node: the collector sits on its pin node). The wrapper puts such a
   terminal where its bounding box overlaps the **lowest** conductor of its net: the
   collector's and the base's Metal1 bars (the frame's box is the device outline) and the
   emitter's Metal1 patch over the window. The substrate terminal still has no node (no
   conductor), as intended.

Kit devices are black boxes (`--blackbox true`): cmim stays a `cap_cmim` instance instead of
being extracted as plate capacitance. `ixla.signoff.pex.stitch` rewrites kpex's subckt:
ports in schematic order (a schematic port that the extraction does not have is an error:
each port needs a pin), kpex's substrate node `sub!`/`VSUBS` tied to `substrate` (default
`0`, ngspice ground; pass a port name to keep it apart), `$` removed from node names.

Requirements on a layout: every port is a text label on `<metal>/25` **inside a pin shape on
`<metal>/2`** (kpex takes only labels within pin shapes as pins; a label without one gives
no pin node, and the R between it and the devices is lost); each net under test must touch a
device terminal (kpex makes top-level pins only of nets with devices).

### Other ideas weighed
- (a) replacing the HBT layers by ports in a copy of the layout: a net can carry only one
  name, so the terminals of parallel units on one net cannot become distinct ports; the
  wrapper gets the same result (one node per terminal per device) with the kit devices kept.
- (b) kpex CC plus own R extraction with klayout.db: works, but the C would then sit on one
  node per net, and it duplicates what KLayout's RNetExtractor inside kpex does.
- (c) Magic with HBT devices masked: Magic's SG13G2 extraction mis-extracts the npn13G2
  (emitter unconnected, le/we swapped); masking needs stitching back by hand as in (a).

## Checks with known answers (tests/test_pex.py, cases in tests/cases/pex_cases.py)

Sheet and via resistances from the kit's `libs.tech/parasitics/itf/sg13g2_typ.itf`
(`pex.itf_resistances()`): Metal1 0.110 Ω/sq, Metal2 0.088 Ω/sq, Via1 9 Ω. Area capacitances
from the kit's process spec (the SG13G2 process specification, section 2.17): CAMET1/2 54–68–82 aF/µm²,
CAMET1SUB 31–37–43 aF/µm². Measured (kpex 0.6.12, KLayout 0.30.12):

| case | hand | extracted | test tolerance |
|---|---|---|---|
| Metal1 strap 100 × 1 µm, pin → npn emitter | 0.110 × 99.995 sq = 10.999 Ω | 10.999 Ω | 1 % |
| Metal2 strap 200 × 2 µm + 8 Via1 of the emitter pad | 8.800 + 9/8 = 9.925 Ω | 9.995 Ω (+0.7 %) | 2 % |
| Metal2 30 × 30 over Metal1 40 × 40 plate, coupling | 68 × 900 µm² = 61.2 fF (48.6–73.8) | 67.3 fF | band × area + 60 aF/µm edge fringe |
| Metal1 40 × 40 plate to substrate | 37 × 1600 µm² = 59.2 fF (49.6–68.8) | 63.3 fF | same |
| Metal1 strap 100 × 1 µm to substrate (kpex table: 35.0 aF/µm² + 39.6 aF/µm edge) | 3.5 + 8.0 = 11.5 fF | 11.5 fF (strap alone, no device) | — |
| npn13G2 row N = 4, 6.3 µm pitch | 4 devices | 4 devices | exact |
| same row, collector: Metal2 strap 0.26 µm over the C bars, 1 Via1 per unit, unit i | 0.088 × (6.3 i + 0.8)/0.26 + 9 = 9.271, 11.403, 13.535, 15.668 Ω | 9.271, 11.403, 13.535, 15.668 Ω | 5 % |
| same row, base: Metal1 strap 0.24 µm | 0.11 × 6.3/0.24 = 2.888 Ω per pitch | 2.887 Ω per unit step | — |

The extra 0.07 Ω on the Metal2 case is the current spreading in the emitter pad and patch.
The post-layout N = 4 row simulates in ngspice with the kit models; its collector current at
VBE 0.85 V, VCE 1.2 V is 2.266 mA, a little below the schematic's (emitter/base interconnect
degeneration), which the test asserts (80–100 % of schematic).

The array generator's `hbt_array_n16` (Metal2/Metal3 straps) extracts as 16 npn13G2 on their
Metal1 terminals with 971 R and ~2500 C in 18 s; kpex alone, without the wrapper's rule 2,
put its collectors and bases on the Metal2 straps.

Time per extraction: 5–6 s for these cells on this machine (of which ~4–5 s is kpex's LVS,
cached per layout in the run folder); the R/C engine itself takes well under a second here.

The wrapper also carries two changes that only save time (added for the LNA, docs/lna_signoff.md):
(3) kpex's capacitance summary is computed once instead of three times, (4) the Voronoi clipping
of its capacitance distribution takes the node sites nearest first and stops at the first that
cannot cut. lna_n64 (7022 R, 14249 C): 7.5 min → 47 s, same elements and values (one tie between
two equidistant nodes broken the other way).

## Limits
- Run time grows faster than the cell: `hbt_array_n16` 18 s, but `hbt_array_n128` (27 000
  netlist lines) spends ~16 s in the R/C engine and then more than 10 minutes in kpex's
  netlist expansion and its RC-netlist check (measured; `--log-level warning`, which pex.py
  passes, saves the ~4 min kpex spends printing the R/C table). Fine for the LNA's arrays
  (N ≤ 16); a 128-unit array needs a faster expansion or extraction per unit cell.
- The wrapper depends on kpex 0.6.12 internals (it refuses another version): re-check both
  changes when moving the pin.
- The substrate is one ideal node (kpex, like the kit's LVS); substrate resistance is not
  extracted.
- Inductance is not extracted (2.5D RC only); long RF lines need their own model.
