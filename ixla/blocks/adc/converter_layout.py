"""Layout of the flash converter (issue 13): the slice `adc_slice_<comp>` and the column of
slices with its two reference ladders, `adc_core_b<B>`, tiled by the generic tiler (one column,
alternate rows mirrored so that VDD meets VDD and VSS meets VSS).

Slice (one row of the comparator's height, 18 um; docs/adc_converter.md):
    comparator  adc_comp_* at the left (VIP, VIN, CLK on its Metal4 rails through the column;
                VRP, VRN at its left edge; TP/TN/OUTP at its right edge, Metal3)
    jog         Metal3 -> Via3 -> Metal4 stubs from the comparator's right-edge pins; the pins
                above the channel come down on Metal5 to their channel track
    gate row    the synchronising flip-flop, the ten trim bits (bit6t) and the word-line NOR2
                on the gate library's row template, at the top of the slice (its VDD rail on
                the slice's), pins facing down into
    channel     Metal4 tracks on the comparator's pin grid (0.45 um) below the gate row; gate
                pins come down on Metal3
    globals     pads (Metal3 -> Metal4 -> Metal5) under the column-wide Metal5 lines: the bit
                lines BL<i>/BLB<i> and CKS; PA, PB and T leave at the right edge on Metal4
"""
from __future__ import annotations

from functools import lru_cache

import klayout.db as db

from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import comparator_layout as CL
from ixla.blocks.adc import converter as C
from ixla.blocks.adc import gates as G
from ixla.blocks.adc import ladder as LAD
from ixla.layout import route
from ixla.layout.leafkit import new_layout, snap, um
from ixla.views import pins as vpins

H = 18.0              # slice height (the comparator's)
GRID = 0.45           # channel track pitch = the comparator's right-edge pin pitch
W4 = 0.20             # Metal3/4/5 wire width
VH = 0.095            # half a via (0.19)
JOG_X0 = 0.5          # Metal3 pin extension beyond the comparator's right edge, then Via3
JOG_PITCH = 0.5       # Metal5 jog columns
CH_LO = 1.15          # lowest channel track (above the VSS rail, 0..0.8)
RAIL = 0.8            # slice rails (the comparator's)


def _cut(cell, layer, x, y):
    route.box(cell, layer, x - VH, y - VH, x + VH, y + VH)


def _pad(cell, lower, x, y):
    """A via from metal `lower` to the next one at (x, y) with 0.05 um end enclosure both ways."""
    up = route.METALS[route.METALS.index(lower) + 1]
    cut = route.CUT_BELOW[up]
    _cut(cell, cut, x, y)
    route.box(cell, lower, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    route.box(cell, up, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def comp_cell(layout):
    return CL.comparator_cell(comp.design(), layout=layout)


def _pins(cell, metal=None) -> dict:
    out = {}
    for p, (m, bx) in vpins.cell_pins(cell).items():
        if metal is None or m == metal:
            b = bx[0]
            d = cell.layout().dbu
            out[p] = (m, b.left * d, b.bottom * d, b.right * d, b.top * d)
    return out


def row_order() -> list[tuple[str, str]]:
    """(instance, role) of the gate row, left to right."""
    nt = C.trim_bits()
    return [("Xs", "sync")] + [(f"Xb{i}", "bit") for i in range(nt)] + [("Xw", "wl")]


def comp_pin_net() -> dict:
    """Comparator right-edge pin -> slice net (TP<i> = TR<i>, TN<i> = TR<5+i>, OUTP)."""
    h = C.trim_bits() // 2
    d = {f"TP{i}": C.trim_net(i) for i in range(h)}
    d.update({f"TN{i}": C.trim_net(h + i) for i in range(h)})
    d["OUTP"] = "OUTP"
    return d


def slice_cell(layout=None):
    """adc_slice_<comp>: comparator + gate row + routing (module docstring).  Pins (labels) on
    every slice port; the column-wide Metal5 lines are drawn by the column."""
    ly = layout or new_layout()
    name = C.slice_name()
    if ly.has_cell(name):
        return ly.cell(name)
    top = ly.create_cell(name)
    cc = comp_cell(ly)
    top.insert(db.CellInstArray(cc.cell_index(), db.Trans()))
    cw = cc.bbox().width() * ly.dbu
    cp = _pins(cc)
    specs = C.logic_specs()
    tm = C.logic_template()
    ytop = snap(H - tm.height)                 # gate row origin
    # comparator nets leaving at the right edge
    cnets = comp_pin_net()
    jog_nets = sorted([n for n in cnets if cp[n][2] > 9.3], key=lambda n: cp[n][2])
    x_via3 = snap(cw + JOG_X0)
    xg = snap(x_via3 + 0.6 + JOG_PITCH * (len(jog_nets) + 1))
    # gate row
    terms: dict[str, list] = {}            # net -> list of (x, kind) ; kind 'g' gate pin
    x = xg
    slice_conn = dict((i, c) for i, r, c in C.slice_insts())
    gx = {}
    for inst, role in row_order():
        gc = G.compile_cell(specs[role], tm, ly)
        top.insert(db.CellInstArray(gc.cell_index(), db.Trans(um(x), um(ytop))))
        for p, (m, x1, y1, x2, y2) in _pins(gc, "Metal3").items():
            net = slice_conn[inst][p]
            terms.setdefault(net, []).append(snap(x + (x1 + x2) / 2))
            gx[(inst, p)] = snap(x + (x1 + x2) / 2)
        x = snap(x + G.layout_plan(specs[role])["width"])
    xend = x
    # tracks: the comparator's pin grid
    ys = [snap(cp["OUTP"][2] + 0.1 + GRID * m) for m in range(-12, 12)]
    ys = [y for y in ys if CH_LO - 1e-9 <= y <= ytop - 0.55]
    used: dict[float, list] = {y: [] for y in ys}    # y -> [(x1, x2)]
    track: dict[str, float] = {}
    span: dict[str, tuple] = {}

    def free(y, a, b):
        return all(b + 0.35 <= u or a >= v + 0.35 for u, v in used[y])

    def take(net, y, a, b):
        used[y].append((a, b))
        track[net] = y
        span[net] = (a, b)

    # nets: comparator pins (direct or jogged), gate-only nets, pads to the Metal5 globals, exits
    right_exit = {"T", "PA", "PB"}
    globals_ = {n for n in terms if n.startswith("BL") or n == "CKS"}
    x_exit = snap(xend + 0.6)
    starts = {}
    for pn, n in cnets.items():
        yp = snap(cp[pn][2] + 0.1)
        if n not in terms:
            raise RuntimeError(f"comparator pin {pn} (net {n}) reaches no gate")
        if pn in jog_nets:
            starts[n] = snap(x_via3 + 0.6 + JOG_PITCH * (1 + jog_nets.index(pn)))
        else:
            starts[n] = x_via3
            take(n, yp, x_via3 - 0.145, max(terms[n]) + 0.145)
    order = sorted((n for n in terms if n not in track),
                   key=lambda n: min(terms[n] + ([starts[n]] if n in starts else [])))
    for n in order:
        xs = list(terms[n])
        if n in starts:
            xs.append(starts[n])
        if n in right_exit:
            xs.append(x_exit)
        a, b = min(xs) - 0.145, max(xs) + 0.145
        if n in globals_:            # a pad: Metal4 long enough for the minimum area
            a, b = min(xs) - 0.4, max(xs) + 0.4
        for y in ys:
            if free(y, a, b):
                take(n, y, a, b)
                break
        else:
            raise RuntimeError(f"{name}: no channel track for {n}")
    # draw comparator-pin jogs
    for pn, n in cnets.items():
        _, x1, y1, x2, y2 = cp[pn]
        yp = snap((y1 + y2) / 2)
        route.box(top, "Metal3", cw - 0.3, yp - 0.1, x_via3 + 0.145, yp + 0.1)
        _cut(top, "Via3", x_via3, yp)
        if pn in jog_nets:
            xj = starts[n]
            route.box(top, "Metal4", x_via3 - 0.145, yp - 0.1, xj + 0.145, yp + 0.1)
            _cut(top, "Via4", xj, yp)
            route.box(top, "Metal5", xj - 0.1, min(yp, track[n]) - 0.145, xj + 0.1, max(yp, track[n]) + 0.145)
            _cut(top, "Via4", xj, track[n])
    # tracks, gate-pin stubs, pads, exits
    for n, y in track.items():
        a, b = span[n]
        route.box(top, "Metal4", a, y - 0.1, b, y + 0.1)
        for xp in terms.get(n, []):
            route.box(top, "Metal3", xp - 0.1, y - 0.145, xp + 0.1, ytop + 0.25)
            _cut(top, "Via3", xp, y)
        if n in globals_:
            for xp in terms[n]:
                _cut(top, "Via4", xp, y)
                route.box(top, "Metal5", xp - 0.1, y - 0.4, xp + 0.1, y + 0.4)
    # rails: comparator rails continued under the logic; gate-row VSS strapped to the bottom rail
    route.box(top, "Metal1", cw - 0.1, 0, xend, RAIL)
    route.box(top, "Metal1", cw - 0.1, H - RAIL, xg + 0.1, H)
    route.box(top, "Metal1", snap(xg - 1.3), 0, snap(xg - 0.5), ytop + tm.RAIL)
    route.box(top, "Metal1", snap(xg - 1.3), ytop, xg + 0.1, ytop + tm.RAIL)
    # pins
    for p in ("VIP", "VIN", "CLK"):
        m, x1, y1, x2, y2 = cp[p]
        route.pin(top, m, x1, 0, x2, H, p)
    for p in ("VRP", "VRN"):
        m, x1, y1, x2, y2 = cp[p]
        route.pin(top, m, x1, y1, x2, y2, p)
    route.pin(top, "Metal1", 0, 0, xend, RAIL, "VSS")
    route.pin(top, "Metal1", 0, H - RAIL, xend, H, "VDD")
    for n in right_exit:
        y = track[n]
        route.pin(top, "Metal4", x_exit - 0.5, y - 0.1, x_exit + 0.145, y + 0.1, n)
    for n in globals_:
        xp = terms[n][0]
        y = track[n]
        route.pin(top, "Metal5", xp - 0.1, y - 0.4, xp + 0.1, y + 0.4, n)
    return top


def slice_geometry(layout=None) -> dict:
    """x of the column-wide lines (Metal5 globals), y of the right-edge exits, slice width."""
    c = slice_cell(layout)
    p = _pins(c)
    return dict(width=snap(c.bbox().right * c.layout().dbu), pins=p)
