"""MIM capacitor (kit cmim PCell) with pins on its plates.

Pins: top (TopMetal1, the upper plate) and bot (Metal5, the lower plate).
"""
import klayout.db as db

from ixla.layout import pcells, route
from ixla.layout.leafkit import fmt_len, new_layout, pcell, rules, snap

PORTS = ("top", "bot")


def cap_name(w: float = 10.0, l: float = 10.0) -> str:
    return f"cmim_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


def _check(w, l):
    m = rules()["Mim_a"]
    if w < m - 1e-9 or l < m - 1e-9:
        raise ValueError(f"cmim {w:g} x {l:g} µm below the kit minimum {m:g} µm")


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
    return f".SUBCKT {n} top bot\n{cap_cdl(w, l)}.ENDS {n}\n"


def capacitor(w: float = 10.0, l: float = 10.0, layout=None):
    """Build the capacitor cell: the kit cmim PCell of `w` x `l` (µm) with a TopMetal1 pin
    `top` over the upper plate and a Metal5 pin `bot` on the lower plate's border."""
    _check(w, l)
    ly = layout or new_layout()
    name = cap_name(w, l)
    if ly.has_cell(name):
        return ly.cell(name)
    cell = ly.create_cell(name)
    dev = pcell(ly, "cmim", w=fmt_len(w), l=fmt_len(l))
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    d = ly.dbu
    tm = dev.bbox_per_layer(ly.layer(*route.L("TopMetal1")))
    m5 = dev.bbox_per_layer(ly.layer(*route.L("Metal5")))
    route.pin(cell, "TopMetal1", tm.left * d, tm.bottom * d, tm.right * d, tm.top * d, "top")
    # the lower plate's pin: its left border strip, outside the upper plate
    route.pin(cell, "Metal5", m5.left * d, m5.bottom * d, tm.left * d - 0.1, m5.top * d, "bot")
    return cell
