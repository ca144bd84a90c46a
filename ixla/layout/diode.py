"""Antenna diodes (kit dantenna / dpantenna PCells) with their terminals brought out on Metal1.

Every leaf lies along x: the kit PCell's w x l junction is a horizontal Activ stripe of width w
(x) and height l (y), its lower left corner at (0, 0), Metal1 over it.

- dantenna(w, l): n+ Activ in the substrate.  The anode is the substrate itself (its p-well),
  so the leaf draws a p-tap stripe (p+ Activ in pSD, contacts, Metal1) right below the junction:
  the anode's contact, and the substrate tie every n+ Activ needs within LU.b's 20 µm.
  Pins: c (cathode, the junction's Metal1), a (anode, the p-tap's Metal1).
- dpantenna(w, l): p+ Activ in an n-well.  The kit PCell draws the p+ with an n-well just around
  it; the leaf enlarges that well downwards to hold an n-tap stripe (n+ Activ, no pSD, contacts,
  Metal1), the cathode's contact.  Pins: a (anode, the p+ Metal1), c (cathode, the n-tap).
- dpantenna_string(k, w, l): k such diodes in series, each in its own n-well, stacked
  downwards; the n-tap of each is strapped on Metal1 to the p+ of the next one at both ends of
  the stripes.  Pins: a (the first diode's p+), c (the last diode's n-tap).

Every stripe's Metal1 pin spans the whole junction, so a block may land on it anywhere along
its length.  All shapes are on the 5 nm grid; rule values come from the kit (ixla.layout.tech).
"""
import klayout.db as db

from ixla.layout import route
from ixla.layout.leafkit import fmt_len, leaf_cell, pcell, place_pcell, rules, snap, um

TAP_H = 0.40          # height of the tap stripes (a contact row with its Activ enclosure, 0.30)
STRAP_W = 1.0         # Metal1 strap between the diodes of a string, at each end of the stripes
PORTS = ("a", "c")


def _gap_ptap() -> float:
    """Activ space from the n+ junction to the p-tap: the p-tap's pSD (pSD.c past its Activ)
    must keep pSD.d from the n+ Activ."""
    r = rules()
    return snap(max(r["Act_b"], r["pSD_c"] + r["pSD_d"]) + 0.02)


def _gap_ntap() -> float:
    """Activ space from the p+ junction to the n-tap: the PCell's pSD (pSD.c past the p+) must
    keep pSD.d1 from the n+ Activ in the well."""
    r = rules()
    return snap(max(r["Act_b"], r["pSD_c"] + r["pSD_d1"]) + 0.09)


def _check(w, l):
    if w < 1.0 - 1e-9 or l < 0.48 - 1e-9:
        raise ValueError(f"antenna diode {w:g} x {l:g} µm: w must be >= 1 µm, l >= 0.48 µm")


def dantenna_name(w: float = 14.0, l: float = 1.0) -> str:
    return f"esd_dant_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


def dpantenna_name(w: float = 14.0, l: float = 1.0) -> str:
    return f"esd_dpant_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


def string_name(k: int = 2, w: float = 14.0, l: float = 1.0) -> str:
    return f"esd_dpstr{k}_w{snap(w):g}_l{snap(l):g}".replace(".", "p")


def dantenna_cdl(w: float = 14.0, l: float = 1.0, name=None, a="a", c="c") -> str:
    """The CDL element line (kit LVS form: D anode cathode dantenna w= l=)."""
    _check(w, l)
    return f"{name or 'D1'} {a} {c} dantenna w={fmt_len(w)} l={fmt_len(l)}\n"


def dpantenna_cdl(w: float = 14.0, l: float = 1.0, name=None, a="a", c="c") -> str:
    _check(w, l)
    return f"{name or 'D1'} {a} {c} dpantenna w={fmt_len(w)} l={fmt_len(l)}\n"


def dantenna(w: float = 14.0, l: float = 1.0, layout=None):
    """Build the dantenna leaf: the kit PCell (w x l µm of n+ junction) with a p-tap stripe below
    it; pins c (junction) and a (p-tap), both Metal1."""
    _check(w, l)
    ly, top, new = leaf_cell(layout, dantenna_name(w, l))
    if not new:
        return top
    dev = place_pcell(top, "dantenna", w=fmt_len(w), l=fmt_len(l))
    m1 = _m1(top, dev)
    t1 = -_gap_ptap()
    t0 = snap(t1 - TAP_H)
    tap = route.ptap_strip(top, 0.0, t0, w, t1)
    route.pin(top, "Metal1", *m1, "c")
    route.pin(top, "Metal1", *tap, "a")
    return top


def _m1(cell, dev, y: float = 0.0):
    """Metal1 over the junction of the PCell `dev` placed at (0, y) in `cell` (µm): the PCell's
    own, lengthened by M1.c1 past the contacts at its ends (the PCell's end contacts sit at
    the Metal1's corners)."""
    ly = dev.layout()
    b = dev.bbox_per_layer(ly.layer(*route.L("Metal1")))
    d, e = ly.dbu, rules()["M1_c1"]
    return route.box(cell, "Metal1", b.left * d - e, b.bottom * d + y, b.right * d + e, b.top * d + y)


def _dp_into(cell, dev, w: float, y: float):
    """One dpantenna in `cell` with its junction's lower left corner at (0, y): the PCell, an
    n-tap stripe below the junction and the n-well enlarged over it.  Returns the Metal1 of the
    p+ and of the n-tap (µm)."""
    r = rules()
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans(0, um(y))))
    ly = cell.layout()
    nw = dev.bbox_per_layer(ly.layer(*route.L("NWell")))
    d = ly.dbu
    x1, y2, x2 = nw.left * d, nw.top * d + y, nw.right * d
    t1 = snap(y - _gap_ntap())
    t0 = snap(t1 - TAP_H)
    route.box(cell, "Activ", 0.0, t0, w, t1)
    route.via_array(cell, "Cont", 0.0, t0, w, t1, enc=r["Cnt_c"])
    tap = route.box(cell, "Metal1", 0.0, t0, w, t1)
    route.box(cell, "NWell", x1, snap(t0 - r["NW_e"]), x2, y2)
    return _m1(cell, dev, y), tap


def _dp_height(w: float, l: float, ly) -> tuple[float, float]:
    """(bottom, top) of one dpantenna's n-well relative to its junction (µm)."""
    r = rules()
    dev = pcell(ly, "dpantenna", w=fmt_len(w), l=fmt_len(l))
    nw = dev.bbox_per_layer(ly.layer(*route.L("NWell")))
    bottom = snap(-_gap_ntap() - TAP_H - r["NW_e"])
    return bottom, nw.top * ly.dbu


def dpantenna(w: float = 14.0, l: float = 1.0, layout=None):
    """Build the dpantenna leaf: the kit PCell (w x l µm of p+ junction) in an n-well enlarged to
    hold an n-tap stripe below it; pins a (p+) and c (n-tap), both Metal1."""
    _check(w, l)
    ly, top, new = leaf_cell(layout, dpantenna_name(w, l))
    if not new:
        return top
    dev = pcell(ly, "dpantenna", w=fmt_len(w), l=fmt_len(l))
    p, n = _dp_into(top, dev, w, 0.0)
    route.pin(top, "Metal1", *p, "a")
    route.pin(top, "Metal1", *n, "c")
    return top


def dpantenna_string(k: int = 2, w: float = 14.0, l: float = 1.0, layout=None):
    """Build k dpantennas in series (anode of the first -> ... -> cathode of the last), each in
    its own n-well, wells NW.b1 apart; pins a (first p+) and c (last n-tap), both Metal1."""
    _check(w, l)
    if int(k) != k or k < 1:
        raise ValueError(f"string length must be a positive integer, got {k!r}")
    ly, top, new = leaf_cell(layout, string_name(k, w, l))
    if not new:
        return top
    dev = pcell(ly, "dpantenna", w=fmt_len(w), l=fmt_len(l))
    lo, hi = _dp_height(w, l, ly)
    pitch = snap(hi - lo + rules()["NW_b1"])
    stripes = [_dp_into(top, dev, w, -i * pitch) for i in range(k)]
    for (_, tap), (p, _) in zip(stripes, stripes[1:]):
        for xa in (p[0], p[2] - STRAP_W):         # both ends: the tap of one to the p+ of the next
            route.box(top, "Metal1", xa, p[1], xa + STRAP_W, tap[3])
    route.pin(top, "Metal1", *stripes[0][0], "a")
    route.pin(top, "Metal1", *stripes[-1][1], "c")
    return top
