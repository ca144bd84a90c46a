"""Poly resistors (kit rppd, rhigh or rsil PCell) with both terminals brought out to Metal2 pins.

Pins: a (bottom terminal), b (top terminal), both Metal2.  The body's substrate terminal is
the chip substrate (sub! in the leaf's CDL; the block's ground net when placed in a block).
"""

from ixla.layout import pcells, route
from ixla.layout.leafkit import fmt_len, leaf_cell, place_pcell, rules, snap

KINDS = ("rppd", "rhigh", "rsil")
_MINW = {"rppd": "Rppd_a", "rhigh": "Rhi_a", "rsil": "Rsil_a"}
PORTS = ("a", "b")


def resistor_name(kind: str = "rppd", w: float = 1.0, l: float = 5.0) -> str:
    return f"{kind}_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


def _check(kind, w, l):
    if kind not in KINDS:
        raise ValueError(f"resistor kind must be one of {KINDS}, got {kind!r}")
    r = rules()
    wmin = r[_MINW[kind]]
    if w < wmin - 1e-9 or l < wmin - 1e-9:
        raise ValueError(f"{kind} {w:g} x {l:g} µm below the kit minimum {wmin:g} µm")


def _kit_calc():
    pcells.load_library()
    from sg13g2_pycell_lib.ihp import utility_functions as uf
    return uf.CbResCalc


def resistance(kind: str = "rppd", w: float = 1.0, l: float = 5.0) -> float:
    """Nominal resistance (Ω) by the kit PCell's own formula (CbResCalc)."""
    _check(kind, w, l)
    return float(_kit_calc()("R", 0, l * 1e-6, w * 1e-6, 0, rules().get("Rppd_b", 0.18) * 1e-6, kind))


def length_for(kind: str, r_ohm: float, w: float) -> float:
    """Body length (µm, on the grid) that gives `r_ohm` at width `w` by the kit's formula."""
    l_m = _kit_calc()("l", r_ohm, 0, w * 1e-6, 0, 0.18e-6, kind)
    return snap(l_m * 1e6)


def resistor_cdl(kind: str = "rppd", w: float = 1.0, l: float = 5.0, name=None,
                 a="a", b="b", sub="sub!") -> str:
    """The CDL element line (kit LVS form: R a b sub model w= l= m= b=)."""
    _check(kind, w, l)
    return f"{name or 'R1'} {a} {b} {sub} {kind} w={fmt_len(w)} l={fmt_len(l)} m=1 b=0\n"


def resistor_subckt(kind: str = "rppd", w: float = 1.0, l: float = 5.0) -> str:
    n = resistor_name(kind, w, l)
    return f".SUBCKT {n} {' '.join(PORTS)}\n{resistor_cdl(kind, w, l)}.ENDS {n}\n"


def resistor(kind: str = "rppd", w: float = 1.0, l: float = 5.0, layout=None):
    """Build the resistor cell: the kit `kind` PCell of width `w` and length `l` (µm), one
    segment, body vertical; Via1 arrays on both Metal1 terminal bars and Metal2 pins a
    (bottom) and b (top) reaching 0.3 µm beyond the bars."""
    _check(kind, w, l)
    ly, top, new = leaf_cell(layout, resistor_name(kind, w, l))
    if not new:
        return top
    dev = place_pcell(top, kind, w=fmt_len(w), l=fmt_len(l))
    bars = sorted((s.bbox() for s in dev.shapes(ly.layer(*route.L("Metal1"))).each()),
                  key=lambda bb: bb.bottom)
    if len(bars) != 2:
        raise RuntimeError(f"{kind} PCell: expected 2 Metal1 terminals, found {len(bars)}")
    r = rules()
    d = ly.dbu
    for bb, pname, out in ((bars[0], "a", -1), (bars[1], "b", +1)):
        x1, y1, x2, y2 = bb.left * d, bb.bottom * d, bb.right * d, bb.top * d
        route.via_array(top, "Via1", x1, y1, x2, y2, enc=(r["V1_c1"], r["V1_c"]))
        ya, yb = (y1 - 0.3, y2) if out < 0 else (y1, y2 + 0.3)
        route.pin(top, "Metal2", x1, ya, x2, yb, pname)
    return top
