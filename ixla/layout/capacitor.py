"""MIM capacitor (kit cmim PCell) with pins on its plates.

Both plates are brought out below the capacitor to Metal3 pins, so a block routes to them on
the lower metals: bot through a Metal5 tab of the lower plate (bottom left), top through a
TopMetal1 tab of the upper plate (bottom right) that drops by TopVia1 onto a Metal5 island.
Pins: top, bot (Metal3).
"""

from ixla.layout import pcells, route
from ixla.layout.leafkit import fmt_len, leaf_cell, place_pcell, rules, snap

PORTS = ("top", "bot")


def cap_name(w: float = 10.0, l: float = 10.0) -> str:
    return f"cmim_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


TAB = 2.5          # tab width (µm), above TopMetal1's minimum width
TAB_DROP = 3.0     # how far the tabs reach below the lower plate (µm)
MIN_W = 8.0        # narrowest cap that fits both tabs side by side


def _check(w, l):
    m = rules()["Mim_a"]
    if w < max(m, MIN_W) - 1e-9 or l < m - 1e-9:
        raise ValueError(f"cmim {w:g} x {l:g} µm: w must be >= {MIN_W:g} µm (tabs), l >= {m:g} µm")


def capacitance(w: float = 10.0, l: float = 10.0) -> float:
    """Nominal capacitance (F) by the kit PCell's own formula (CbCapCalc)."""
    _check(w, l)
    pcells.load_library()
    from sg13g2_pycell_lib.ihp import utility_functions as uf
    return float(uf.CbCapCalc("C", 0, l * 1e-6, w * 1e-6, "cmim"))


def side_for(c_farad: float) -> float:
    """Side (µm, on the grid) of a square cmim of capacitance `c_farad` by the kit's formula."""
    lo, hi = rules()["Mim_a"], 200.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if capacitance(mid, mid) < c_farad else (lo, mid)
    return snap(hi)


def cap_cdl(w: float = 10.0, l: float = 10.0, name=None, top="top", bot="bot") -> str:
    """The CDL element line (kit LVS form: C top bot cap_cmim w= l= m=)."""
    _check(w, l)
    return f"{name or 'C1'} {top} {bot} cap_cmim w={fmt_len(w)} l={fmt_len(l)} m=1\n"


def cap_subckt(w: float = 10.0, l: float = 10.0) -> str:
    n = cap_name(w, l)
    return f".SUBCKT {n} {' '.join(PORTS)}\n{cap_cdl(w, l)}.ENDS {n}\n"


def capacitor(w: float = 10.0, l: float = 10.0, layout=None):
    """Build the capacitor cell: the kit cmim PCell of `w` x `l` (µm) with its plates brought
    out to Metal3 pins `bot` (bottom left) and `top` (bottom right) below the capacitor."""
    _check(w, l)
    ly, cell, new = leaf_cell(layout, cap_name(w, l))
    if not new:
        return cell
    dev = place_pcell(cell, "cmim", w=fmt_len(w), l=fmt_len(l))
    d = ly.dbu
    tm = dev.bbox_per_layer(ly.layer(*route.L("TopMetal1")))
    m5 = dev.bbox_per_layer(ly.layer(*route.L("Metal5")))
    x0, x1, y0 = m5.left * d, m5.right * d, m5.bottom * d
    ya, yb = y0 - TAB_DROP, y0 - 1.0            # the via landing below the plate
    # bot: Metal5 tab hanging from the lower plate, stacked down to Metal3
    route.box(cell, "Metal5", x0, ya, x0 + TAB, y0)
    route.via_stack(cell, "Metal3", "Metal5", x0, ya, x0 + TAB, yb)
    route.pin(cell, "Metal3", x0, ya, x0 + TAB, yb, "bot")
    # top: TopMetal1 tab from the upper plate down past the lower plate onto a Metal5 island
    route.box(cell, "TopMetal1", x1 - TAB, ya, x1, tm.top * d - 1.0)
    route.box(cell, "Metal5", x1 - TAB, ya, x1, yb)
    route.via_array(cell, "TopVia1", x1 - TAB, ya, x1, yb, enc=rules()["TV1_d"])
    route.via_stack(cell, "Metal3", "Metal5", x1 - TAB, ya, x1, yb)
    route.pin(cell, "Metal3", x1 - TAB, ya, x1, yb, "top")
    return cell


def plates_name(w: float = 10.0, l: float = 10.0) -> str:
    return f"cmim_plates_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


def plates(w: float = 10.0, l: float = 10.0, layout=None):
    """The kit cmim PCell of `w` x `l` (µm) alone in a cell, MIM's lower left corner at (0, 0):
    no tabs and no pins.  For a capacitor whose plates the block reaches itself: Via4 from a
    Metal4 line under the lower plate's Metal5 (which runs MIM.c past the MIM on every side),
    and a TopMetal1 line drawn out of the upper plate's TopMetal1."""
    _check(w, l)
    ly, cell, new = leaf_cell(layout, plates_name(w, l))
    if new:
        place_pcell(cell, "cmim", w=fmt_len(w), l=fmt_len(l))
    return cell
