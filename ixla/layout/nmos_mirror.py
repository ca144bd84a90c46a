"""An n-channel current mirror on sg13_lv_nmos: a diode-connected reference device and an
output device `ratio` times wider, in one row with a shared poly gate bar, drains on Metal2
buses, sources on Metal1 down into a substrate-tap strip.

Pins: iref (Metal2: reference drain and gates), iout (Metal2: output drain), vss (Metal1:
bulk and the p-tap; also the sources unless split).  With split_sources=True the two sources
come out on their own Metal1 pins sref and sout (stacked bias circuits), bulk stays on vss.
"""
import klayout.db as db

from ixla.layout import route
from ixla.layout.leafkit import fmt_len, leaf_cell, pcell, rules, snap, um



def ports(split_sources: bool = False) -> tuple:
    return ("iref", "iout", "sref", "sout", "vss") if split_sources else ("iref", "iout", "vss")


def mirror_name(ratio: int = 4, w: float = 2.0, l: float = 0.5, nf: int = 2,
                split_sources: bool = False) -> str:
    s = "_ss" if split_sources else ""
    return f"nmos_mirror_r{ratio}_w{snap(w):g}_l{snap(l):g}_nf{nf}{s}".replace(".", "p")


def _check(ratio, w, l, nf):
    r = rules()
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, got {ratio}")
    if int(nf) != nf or nf < 1:
        raise ValueError(f"nf must be a positive integer, got {nf}")
    if abs(snap(w / nf) * nf - w) > 1e-6:
        raise ValueError(f"w/nf = {w / nf:g} µm is off the 5 nm grid: pick w as nf x finger width")
    if w / nf < r["Act_a"] - 1e-9 or l < r["Gat_a"] - 1e-9:
        raise ValueError(f"finger {w / nf:g} x {l:g} µm below the kit minimum")


def mirror_cdl(ratio: int = 4, w: float = 2.0, l: float = 0.5, nf: int = 2,
               split_sources: bool = False) -> str:
    """The CDL subcircuit of the same mirror (kit LVS element form)."""
    _check(ratio, w, l, nf)
    name = mirror_name(ratio, w, l, nf, split_sources)
    sr, so = ("sref", "sout") if split_sources else ("vss", "vss")
    return (f".SUBCKT {name} {' '.join(ports(split_sources))}\n"
            f"M1 iref iref {sr} vss sg13_lv_nmos w={fmt_len(w)} l={fmt_len(l)} ng={nf} m=1\n"
            f"M2 iout iref {so} vss sg13_lv_nmos w={fmt_len(w * ratio)} l={fmt_len(l)} "
            f"ng={nf * ratio} m=1\n"
            f".ENDS {name}\n")


def _strips(cell):
    """Metal1 source/drain strips and gate fingers of a kit nmos cell, left to right (µm)."""
    ly = cell.layout()
    m1 = sorted((s.bbox() for s in cell.shapes(ly.layer(8, 0)).each()), key=lambda b: b.left)
    po = sorted((s.bbox() for s in cell.shapes(ly.layer(5, 0)).each()), key=lambda b: b.left)
    d = ly.dbu
    return ([(b.left * d, b.right * d) for b in m1], [(b.left * d, b.right * d) for b in po])


def nmos_mirror(ratio: int = 4, w: float = 2.0, l: float = 0.5, nf: int = 2,
                split_sources: bool = False, layout=None):
    """Build the mirror: reference device of total width `w` (µm) in `nf` fingers, output
    device of `ratio`*`w` in `ratio`*`nf` fingers of the same size, length `l`.  Returns the
    cell (in `layout` if given, else in a new layout)."""
    _check(ratio, w, l, nf)
    ly, top, new = leaf_cell(layout, mirror_name(ratio, w, l, nf, split_sources))
    if not new:
        return top
    r = rules()
    wf = snap(w / nf)
    ref = pcell(ly, "nmos", w=fmt_len(w), l=fmt_len(l), ng=nf)
    out = pcell(ly, "nmos", w=fmt_len(w * ratio), l=fmt_len(l), ng=nf * ratio)
    s_ref, g_ref = _strips(ref)
    s_out, g_out = _strips(out)
    gap = 0.60                                   # Activ to Activ between the two devices
    x_out = snap(s_ref[-1][1] + 0.07 + gap)      # the kit strip sits 0.07 inside its Activ
    top.insert(db.CellInstArray(ref.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(out.cell_index(), db.Trans(um(x_out), 0)))
    strips = [("ref", a, b) for a, b in s_ref] + [("out", a + x_out, b + x_out) for a, b in s_out]
    gates = g_ref + [(a + x_out, b + x_out) for a, b in g_out]
    x_lo, x_hi = 0.0, snap(s_out[-1][1] + x_out + 0.07)

    # gate bar: poly above the Activ joining every finger, contacted along its length
    cont_h = r["Cnt_a"] + 2 * r["Cnt_d"]
    gb0 = snap(wf + 0.30)
    gb1 = snap(gb0 + max(cont_h, r["V1_a"] + 2 * r["V1_c1"]))
    for a, b in gates:
        route.box(top, "GatPoly", a, wf, b, gb1)
    route.box(top, "GatPoly", gates[0][0], gb0, gates[-1][1], gb1)
    route.box(top, "Metal1", gates[0][0], gb0, gates[-1][1], gb1)
    route.via_array(top, "Cont", gates[0][0], gb0, gates[-1][1], gb1, enc=r["Cnt_d"])

    # drains (odd strips) to Metal2 buses above the gate bar; sources (even) down to the tap
    db0 = snap(gb1 + 0.50)
    db1 = snap(db0 + 0.60)
    m1w = r["V1_a"] + 2 * r["V1_c"]
    m2w = 0.28
    ve = r["V1_c1"]
    bus = {"ref": [None, None], "out": [None, None]}
    t0, t1 = (-1.60, -1.10) if split_sources else (-1.10, -0.60)   # p-tap strip below
    s0, s1 = -0.70, -0.30                         # split source buses
    sbus = {"ref": [None, None], "out": [None, None]}
    for i, (dev, a, b) in enumerate(strips):
        c = (a + b) / 2
        if i % 2 if dev == "ref" else (i - len(s_ref)) % 2:
            route.box(top, "Metal1", c - m1w / 2, 0, c + m1w / 2, wf)
            n = route.via_array(top, "Via1", c - m1w / 2, 0, c + m1w / 2, wf, enc=(0.01, ve))
            assert n >= 1
            route.box(top, "Metal2", c - m2w / 2, 0, c + m2w / 2, db1)
            if dev == "ref":                       # diode connection at the gate bar
                route.via_array(top, "Via1", c - m1w / 2, gb0, c + m1w / 2, gb1, enc=(0.01, ve))
                route.box(top, "Metal1", c - m1w / 2, gb0, c + m1w / 2, gb1)
            lo, hi = bus[dev]
            bus[dev] = [c - m2w / 2 if lo is None else min(lo, c - m2w / 2),
                        c + m2w / 2 if hi is None else max(hi, c + m2w / 2)]
        elif split_sources:
            route.box(top, "Metal1", a, s1, b, wf)
            lo, hi = sbus[dev]
            sbus[dev] = [a if lo is None else min(lo, a), b if hi is None else max(hi, b)]
        else:
            route.box(top, "Metal1", a, t1, b, wf)
    route.ptap_strip(top, x_lo - 0.3, t0, x_hi + 0.3, t1)
    route.pin(top, "Metal1", x_lo - 0.3, t0, x_hi + 0.3, t1, "vss")
    if split_sources:
        for dev, pname in (("ref", "sref"), ("out", "sout")):
            route.pin(top, "Metal1", sbus[dev][0], s0, sbus[dev][1], s1, pname)
    for dev, pname in (("ref", "iref"), ("out", "iout")):
        lo, hi = bus[dev]
        route.pin(top, "Metal2", lo, db0, hi, db1, pname)
    return top
