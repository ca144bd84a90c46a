"""Layouts with known answers for the RC extraction tests (tests/test_pex.py).

Each builder writes <out>/<name>.gds and <out>/<name>.cdl and returns (gds, top, cdl).
Kit devices come from the kit's PCell library SG13_dev at run time; the straps and
plates are plain rectangles whose R and C follow from the kit's tech data by hand.
"""
import os
import sys
from pathlib import Path

import klayout.db as db

from ixla.kit import klayout_dir

# GDS layer/datatype of drawing and label (text) layers used here
M1, M1_TXT = (8, 0), (8, 25)
M2, M2_TXT = (10, 0), (10, 25)
VIA1 = (19, 0)
M5, M5_TXT = (67, 0), (67, 25)
TM1, TM1_TXT = (126, 0), (126, 25)
POLY, CONT = (5, 0), (6, 0)

UM = 1000  # database units per micrometre (dbu = 1 nm)


def _kit_library():
    """Register the kit's SG13_dev PCell library in this process (the kit notes, "Layout generation")."""
    py = klayout_dir() / "python"
    for p in (str(py / "pycell4klayout-api" / "source" / "python"), str(py)):
        if p not in sys.path:
            sys.path.insert(0, p)
    import pya  # noqa: F401  (the klayout wheel provides it; the kit library needs it)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


def _layout():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def _box(cell, ly, layer, x1, y1, x2, y2):
    """Rectangle in micrometres, snapped to the 5 nm grid."""
    s = lambda v: int(round(v * UM / 5)) * 5
    cell.shapes(ly.layer(*layer)).insert(db.Box(s(x1), s(y1), s(x2), s(y2)))


def _label(cell, ly, layer, text, x, y, pin=None):
    """Text `text` at (x, y) µm on a label layer (<metal>/25); with pin=(x1, y1, x2, y2) also a
    pin shape (<metal>/2) there: kpex takes as pins only labels that lie inside a pin shape."""
    cell.shapes(ly.layer(*layer)).insert(db.Text(text, db.Trans(int(round(x * UM)), int(round(y * UM)))))
    if pin is not None:
        _box(cell, ly, (layer[0], 2), *pin)


def _write(ly, top, out, name, cdl):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds, net = out / f"{name}.gds", out / f"{name}.cdl"
    ly.write(str(gds))
    net.write_text(cdl)
    return gds, top.name, net


def _npn_anchor(ly, top):
    """One npn13G2 (Nx=1) at the origin: kpex makes pins only of nets with a device terminal,
    so each strap or plate under test hangs on a terminal of this device.
    Unit PCell (µm): C bar y 1.01..1.25, B bar y -1.26..-1.02 (x ±0.975), emitter Metal1
    patch x ±0.35, y -0.785..0.77 under a Metal2 pad x ±0.925 with 6 Via1."""
    _kit_library()
    unit = ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    if unit is None:
        raise RuntimeError("kit PCell npn13G2 could not be created (SG13_dev not registered?)")
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    _label(top, ly, M1_TXT, "C", 0, 1.13)
    _label(top, ly, M1_TXT, "B", 0, -1.14)


PIN_INSET = 0.005   # µm between a strap's end and its pin label (inside the pin shape)
NPN_LINE = "Q1 C B E sub! npn13G2 le=0.9u we=0.07u Nx=1\n"


def strap(out, length=100.0, width=1.0, layer="Metal1"):
    """A straight strap of length x width µm on Metal1 or Metal2 from pin E to the emitter of
    an npn13G2 (its Metal1 patch, or its Metal2 pad).

    The strap starts at the patch/pad edge (x = 0.35 / 0.925 µm) and the pin label sits at its
    far end line, so between them lie length/width squares."""
    ly = _layout()
    top = ly.create_cell(f"strap_{layer.lower()}_l{length:g}_w{width:g}".replace(".", "p"))
    _npn_anchor(ly, top)
    drw, txt, x0 = {"Metal1": (M1, M1_TXT, 0.35), "Metal2": (M2, M2_TXT, 0.925)}[layer]
    _box(top, ly, drw, x0, -width / 2, x0 + length, width / 2)
    xe = x0 + length - PIN_INSET        # the label lies just inside its pin shape
    _label(top, ly, txt, "E", xe, 0, pin=(x0 + length - 0.2, -width / 2, x0 + length, width / 2))
    cdl = f".SUBCKT {top.name} C B E\n{NPN_LINE}.ENDS\n"
    return _write(ly, top, out, top.name, cdl)


def plates(out, bottom=40.0, top_size=30.0):
    """A square Metal2 plate (net E) centred over a larger square Metal1 plate (net B), hung
    below an npn13G2 by 0.5 µm straps to its base bar (Metal1) and emitter pad (Metal2).

    The coupling capacitance is the Metal1-Metal2 area capacitance (kit process spec
    CAMET1/2) times the Metal2 plate area, plus the fringe of the Metal2 edges."""
    ly = _layout()
    cell = ly.create_cell(f"plates_m1_{bottom:g}_m2_{top_size:g}")
    _npn_anchor(ly, cell)
    y1 = -10.0                                   # top edge of the Metal1 plate
    _box(cell, ly, M1, -0.25, y1, 0.25, -1.1)    # base bar down to the plate
    _box(cell, ly, M1, -bottom / 2, y1 - bottom, bottom / 2, y1)
    o = (bottom - top_size) / 2
    _box(cell, ly, M2, 0.4, y1 - o, 0.9, -0.6)    # emitter pad down to the plate (beside the M1 strap)
    _box(cell, ly, M2, -top_size / 2, y1 - o - top_size, top_size / 2, y1 - o)
    _label(cell, ly, M2_TXT, "E", 0, 0)
    cdl = f".SUBCKT {cell.name} C B E\n{NPN_LINE}.ENDS\n"
    return _write(ly, cell, out, cell.name, cdl)


def hbt_array(out, n=4, pitch=6.3):
    """N npn13G2 (Nx=1) units in a row at the abutting pitch, C, B and E strapped.

    The B bars (Metal1) are joined by a Metal1 strap over the abutted guard rings, the E pads
    (Metal2) by a Metal2 strap, the C bars by a Metal2 strap running over them with one Via1
    down onto each bar; pins C, B, E. Bars of the unit PCell:
    C at y 1.01..1.25, B at y -1.26..-1.02, E pad at y -0.785..0.77 (µm)."""
    _kit_library()
    ly = _layout()
    top = ly.create_cell(f"pex_hbt_row_n{n}")
    unit = ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    if unit is None:
        raise RuntimeError("kit PCell npn13G2 could not be created (SG13_dev not registered?)")
    for i in range(n):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(int(round(i * pitch * UM)), 0)))
    x_end = (n - 1) * pitch
    # collector: a Metal2 strap over the C bars, one Via1 down onto each bar
    _box(top, ly, M2, -0.9, 1.0, x_end + 0.9, 1.26)
    for i in range(n):
        _box(top, ly, VIA1, i * pitch - 0.095, 1.035, i * pitch + 0.095, 1.225)
    _box(top, ly, M1, -0.9, -1.26, x_end + 0.9, -1.02)    # base strap
    _box(top, ly, M2, -0.9, -0.4, x_end + 0.9, 0.4)       # emitter strap
    _label(top, ly, M2_TXT, "C", -0.8, 1.13, pin=(-0.9, 1.0, -0.7, 1.26))
    _label(top, ly, M1_TXT, "B", 0, -1.14)
    _label(top, ly, M2_TXT, "E", 0, 0)
    devs = "".join(f"Q{i} C B E sub! npn13G2 le=0.9u we=0.07u Nx=1\n" for i in range(n))
    cdl = f".SUBCKT {top.name} C B E\n{devs}.ENDS\n"
    return _write(ly, top, out, top.name, cdl)


def mixed(out):
    """One each of npn13G2, sg13_lv_nmos, rppd and cmim, every terminal on its own pin.

    Pins: QC QB QE (npn), MD MG MS (nmos; gate through a drawn poly pad and contact),
    RA RB (rppd), CP CM (cmim: TopMetal1 top plate, Metal5 bottom plate)."""
    _kit_library()
    ly = _layout()
    top = ly.create_cell("pex_mixed")
    npn = ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    nmos = ly.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.13u"})
    rppd = ly.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "2u"})
    cmim = ly.create_cell("cmim", "SG13_dev", {"w": "5u", "l": "5u"})
    for c in (npn, nmos, rppd, cmim):
        if c is None:
            raise RuntimeError("kit PCell could not be created (SG13_dev not registered?)")
    place = lambda c, x, y: top.insert(db.CellInstArray(c.cell_index(), db.Trans(x * UM, y * UM)))
    place(npn, 0, 0)
    _label(top, ly, M1_TXT, "QC", 0, 1.13)
    _label(top, ly, M1_TXT, "QB", 0, -1.14)
    _label(top, ly, M2_TXT, "QE", 0, 0)

    place(nmos, 10, 0)
    nb = nmos.bbox()
    # source/drain Metal1 pads of the PCell, widened by the PCell itself; labels on them
    pads = sorted(db.Region(nmos.begin_shapes_rec(ly.layer(*M1))).merged().each(), key=lambda p: p.bbox().left)
    _label(top, ly, M1_TXT, "MS", 10 + pads[0].bbox().center().x / UM, pads[0].bbox().center().y / UM)
    _label(top, ly, M1_TXT, "MD", 10 + pads[-1].bbox().center().x / UM, pads[-1].bbox().center().y / UM)
    gate = db.Region(nmos.begin_shapes_rec(ly.layer(*POLY))).bbox()
    gx = 10 + gate.center().x / UM
    gy = 0 + gate.top / UM
    _box(top, ly, POLY, gx - 0.065, gy - 0.01, gx + 0.065, gy + 0.3)
    _box(top, ly, POLY, gx - 0.15, gy + 0.3, gx + 0.15, gy + 0.6)
    _box(top, ly, CONT, gx - 0.08, gy + 0.37, gx + 0.08, gy + 0.53)
    _box(top, ly, M1, gx - 0.15, gy + 0.3, gx + 0.15, gy + 0.6)
    _label(top, ly, M1_TXT, "MG", gx, gy + 0.45, pin=(gx - 0.15, gy + 0.3, gx + 0.15, gy + 0.6))
    del nb

    place(rppd, 15, 0)
    rpads = sorted(db.Region(rppd.begin_shapes_rec(ly.layer(*M1))).merged().each(), key=lambda p: p.bbox().bottom)
    _label(top, ly, M1_TXT, "RA", 15 + rpads[0].bbox().center().x / UM, rpads[0].bbox().center().y / UM)
    _label(top, ly, M1_TXT, "RB", 15 + rpads[-1].bbox().center().x / UM, rpads[-1].bbox().center().y / UM)

    place(cmim, 20, 0)
    _label(top, ly, TM1_TXT, "CP", 22.5, 2.5, pin=(22.0, 2.0, 23.0, 3.0))
    _label(top, ly, M5_TXT, "CM", 19.8, -0.3, pin=(19.5, -0.5, 20.0, 0.0))

    cdl = (f".SUBCKT {top.name} QC QB QE MD MG MS RA RB CP CM\n"
           "Q1 QC QB QE sub! npn13G2 le=0.9u we=0.07u Nx=1\n"
           "M1 MD MG MS sub! sg13_lv_nmos w=1u l=0.13u ng=1\n"
           "R1 RA RB sub! rppd w=0.5u l=2u\n"
           "C1 CP CM cap_cmim w=5u l=5u\n"
           ".ENDS\n")
    return _write(ly, top, out, top.name, cdl)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "pex_cases")
    for f in (strap, plates, hbt_array, mixed):
        print(*f(out))
