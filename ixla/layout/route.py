"""Routing helpers in µm for Ixla's blocks: boxes, straight and L routes, via arrays, via
stacks, pins and substrate-tap strips.  Coordinates are snapped to the 5 nm grid.
(ixla.layout.draw holds the dbu-level helpers of the arrays; this module works in µm.)

Layers are named as in the kit's layer file ('Metal1', 'GatPoly', ...); rule values come
from ixla.layout.tech (the kit DRC deck's JSON).
"""
import math

import klayout.db as db

from ixla.layout.leafkit import L, rules, snap, um

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_BELOW = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3",
             "Metal5": "Via4", "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}


def cut_rule(cut: str) -> dict:
    """Size a, spacing b (b1 in arrays of at least nr x nr) and the end enclosures by the
    layer below and above (µm) of a cut layer."""
    r = rules()
    if cut == "Cont":
        return dict(a=r["Cnt_a"], b=r["Cnt_b"], b1=r["Cnt_b1"], nr=r["Cnt_b1_nr"],
                    enc_lo=r["Cnt_c"], enc_hi=r["M1_c1"])
    if cut == "Via1":
        return dict(a=r["V1_a"], b=r["V1_b"], b1=r["V1_b1"], nr=r["V1_b1_nr"],
                    enc_lo=r["V1_c1"], enc_hi=r["Vn_c1"])
    if cut in ("Via2", "Via3", "Via4"):
        return dict(a=r["Vn_a"], b=r["Vn_b"], b1=r["Vn_b1"], nr=r["Vn_b1_nr"],
                    enc_lo=r["Vn_c1"], enc_hi=r["Vn_c1"])
    if cut == "TopVia1":
        return dict(a=r["TV1_a"], b=r["TV1_b"], b1=r["TV1_b"], nr=10 ** 6,
                    enc_lo=r["TV1_c"], enc_hi=r["TV1_d"])
    raise ValueError(f"no cut rule for {cut}")


def min_width(metal: str) -> float:
    r = rules()
    return {"Metal1": r["M1_a"], "TopMetal1": r["TM1_a"]}.get(metal, r["Mn_a"])


def min_space(metal: str) -> float:
    r = rules()
    return {"Metal1": r["M1_b"], "TopMetal1": r["TM1_b"]}.get(metal, r["Mn_b"])


def _li(cell, layer, purpose="drawing"):
    ln, dt = layer if isinstance(layer, tuple) else L(layer, purpose)
    return cell.layout().layer(ln, dt)


def box(cell, layer, x1, y1, x2, y2, purpose="drawing"):
    """Draw a rectangle (µm) on a kit layer name (or a (layer, datatype) tuple); returns it
    snapped as (x1, y1, x2, y2)."""
    xa, xb = sorted((x1, x2))
    ya, yb = sorted((y1, y2))
    cell.shapes(_li(cell, layer, purpose)).insert(db.Box(um(xa), um(ya), um(xb), um(yb)))
    return (snap(xa), snap(ya), snap(xb), snap(yb))


def straight(cell, layer, p1, p2, width, ext=0.0):
    """A horizontal or vertical wire from p1 to p2 of `width`, extended by `ext` past each end."""
    (x1, y1), (x2, y2) = p1, p2
    h = width / 2
    if abs(y1 - y2) < 1e-9:
        xa, xb = sorted((x1, x2))
        return box(cell, layer, xa - ext, y1 - h, xb + ext, y1 + h)
    if abs(x1 - x2) < 1e-9:
        ya, yb = sorted((y1, y2))
        return box(cell, layer, x1 - h, ya - ext, x1 + h, yb + ext)
    raise ValueError("straight(): the points must share x or y")


def l_route(cell, layer, p1, p2, width, first="x"):
    """Two straight wires p1 -> corner -> p2 (horizontal first if first == 'x'), squared at
    the corner."""
    (x1, y1), (x2, y2) = p1, p2
    corner = (x2, y1) if first == "x" else (x1, y2)
    out = []
    for a, b in ((p1, corner), (corner, p2)):
        if abs(a[0] - b[0]) > 1e-9 or abs(a[1] - b[1]) > 1e-9:
            out.append(straight(cell, layer, a, b, width, ext=width / 2))
    return out


def via_array(cell, cut, x1, y1, x2, y2, enc=None):
    """Fill the rectangle with as many `cut` vias as fit, `enc` (a number or (ex, ey); by
    default the larger end enclosure of the cut) inside its edges.  Returns the via count."""
    r = cut_rule(cut)
    a = r["a"]
    e = max(r["enc_lo"], r["enc_hi"]) if enc is None else enc
    ex, ey = e if isinstance(e, tuple) else (e, e)
    xa, xb = sorted((x1, x2))
    ya, yb = sorted((y1, y2))
    w, h = xb - xa - 2 * ex, yb - ya - 2 * ey
    if w < a - 1e-9 or h < a - 1e-9:
        raise ValueError(f"{cut}: box {xb - xa:.3f} x {yb - ya:.3f} too small for one via")

    def count(span, sp):
        return max(1, int(math.floor((span + sp + 1e-9) / (a + sp))))

    sp = r["b"]
    nx, ny = count(w, sp), count(h, sp)
    if nx >= r["nr"] and ny >= r["nr"]:
        sp = r["b1"]
        nx, ny = count(w, sp), count(h, sp)
    pitch = snap(a + sp)
    x0 = snap((xa + xb) / 2 - ((nx - 1) * pitch + a) / 2)
    y0 = snap((ya + yb) / 2 - ((ny - 1) * pitch + a) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + a, y0 + j * pitch + a)
    return nx * ny


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Connect `bottom` to metal `top` over the rectangle: a plate on every metal between and
    a via array in every cut.  `bottom` may be 'Activ' or 'GatPoly' (the caller draws that
    layer).  The rectangle grows about its centre to the largest size any cut needs.
    Returns the plate rectangle."""
    lo = 0 if bottom in ("Activ", "GatPoly") else METALS.index(bottom) + 1
    hi = METALS.index(top) + 1
    cuts = [CUT_BELOW[m] for m in METALS[lo:hi]]
    need = 0.0
    for c in cuts:
        r = cut_rule(c)
        need = max(need, r["a"] + 2 * max(r["enc_lo"], r["enc_hi"]))
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    w, h = max(abs(x2 - x1), need), max(abs(y2 - y1), need)
    xa, ya, xb, yb = snap(cx - w / 2), snap(cy - h / 2), snap(cx + w / 2), snap(cy + h / 2)
    for m in METALS[max(lo - 1, 0):hi]:
        box(cell, m, xa, ya, xb, yb)
    for c in cuts:
        via_array(cell, c, xa, ya, xb, yb)
    return (xa, ya, xb, yb)


def pin(cell, metal, x1, y1, x2, y2, name):
    """A pin the kit's LVS reads: the metal shape, the same rectangle on <metal>.pin and the
    net name as text on <metal>.text at its centre."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal, x1, y1, x2, y2, purpose="pin")
    cell.shapes(_li(cell, metal, "text")).insert(
        db.Text(name, db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2)))))


def ptap_strip(cell, x1, y1, x2, y2):
    """A substrate tap: p+ Activ inside pSD, a contact array and Metal1 over it.
    Returns the Metal1 rectangle."""
    r = rules()
    e = r["pSD_c"]
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    via_array(cell, "Cont", x1, y1, x2, y2, enc=r["Cnt_c"])
    return box(cell, "Metal1", x1, y1, x2, y2)
