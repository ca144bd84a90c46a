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
    # abutment of mirrored neighbours: the comparator's p-tap implant (0.02 from the VSS edge)
    # and the gate row's n-tap Activ (0.1 from the VDD edge) reach over the edge so that the
    # neighbours' strips merge instead of leaving a sliver
    route.box(top, "pSD", 0.12, -0.05, 81.4 if cw > 81.4 else cw, 0.1)
    x = xg
    for inst, role in row_order():
        w = G.layout_plan(specs[role])["width"]
        route.box(top, "Activ", snap(x + 0.3), snap(ytop + tm.y_vdd + tm.TAP[1] - 0.05), snap(x + w - 0.3), H + 0.05)
        x = snap(x + w)
    route.box(top, "NWell", xg, H - 0.5, xend, H + 0.3)       # NW.e over that Activ at a free edge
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


# ---------------------------------------------------------------- the column: adc_core_b<B>
LAD_GAP = 2.0         # between the two ladders
X_VRN = 0.55          # VRN tap jog column right of ladder A (Metal3)
X_VRP = 1.55          # VRP tap jog column
SLICE_GAP = 2.6       # ladder A's right edge to the slices
LINE_X = (-3.0, -4.0) # Metal5 reference lines left of ladder B: inner (VRP), outer (VRN)
PRE_GAP = 1.0         # slice exits to the first predecoded line
PRE_PITCH = 0.6
SPINE_BOT = 3.0       # the VDD spine's lower end (VSS: 1.5 um lower), below the column


def _stack(cell, lo, hi, x, y):
    """Vias from metal lo up to metal hi at (x, y) with a 0.29 x 0.55 pad (minimum area) on
    every metal."""
    i0, i1 = route.METALS.index(lo), route.METALS.index(hi)
    for m in route.METALS[i0:i1 + 1]:
        route.box(cell, m, x - 0.145, y - 0.275, x + 0.145, y + 0.275)
    for m in route.METALS[i0 + 1:i1 + 1]:
        _cut(cell, route.CUT_BELOW[m], x, y)


def core_cell(b: int, layout=None):
    """adc_core_b<B>: ladder B (VRP -> VRN upwards... as wired in the netlist), ladder A, and the
    2^B - 1 slices tiled in one column (generic tiler, alternate rows mirrored) with the
    tap jogs, the reference lines, the column-wide Metal5 lines (bit lines, CKS, predecoded
    lines) and the Metal4 exits of T."""
    from ixla.layout import tiler
    ly = layout or new_layout()
    name = C.core_name(b)
    if ly.has_cell(name):
        return ly.cell(name)
    top = ly.create_cell(name)
    lp = C.ladder_params(b)
    lad = LAD.ladder(layout=ly, **lp)
    sl = slice_cell(ly)
    n = 2 ** b
    d = ly.dbu
    lb = lad.bbox()
    lw = lb.width() * d
    xa = snap(lw + LAD_GAP)                       # ladder A origin; ladder B at 0
    for x in (0.0, xa):
        top.insert(db.CellInstArray(lad.cell_index(), db.Trans(um(x), 0)))
    lpins = _pins(lad)
    xr_b = lpins["t1"][3]                        # right end of ladder B's tap pins
    xr_a = snap(xa + xr_b)
    x0 = snap(xr_a + SLICE_GAP + X_VRP)          # slice origin
    sp = _pins(sl)
    pitch = float(lp["pitch_um"])
    # slices: row k-1 of the tiler holds slice k, odd rows mirrored about the row centre
    y_first = snap(LAD.tap_y(b, 1, pitch, lp["n_dummy"]) - H / 2)
    for k in range(1, n):
        r = k - 1
        if r % 2 == 0:
            tiler.place(top, sl, [(0, 0)], 0, 0, db.Trans(um(x0), um(y_first + r * H)))
        else:
            tiler.place(top, sl, [(0, 0)], 0, 0, db.Trans(um(x0), um(y_first + (r + 1) * H)) * db.Trans(db.Trans.M0))

    def yrel(k, y):
        r = k - 1
        return snap(y_first + r * H + (y if r % 2 == 0 else H - y))

    # tap jogs: ladder A tap k -> slice k VRP (Metal2 -> Metal3); ladder B tap k -> VRN (Metal4 over A)
    xv_n, xv_p = snap(xr_a + X_VRN), snap(xr_a + X_VRP)
    for k in range(1, n):
        yt = LAD.tap_y(b, k, pitch, lp["n_dummy"])
        yp = yrel(k, (sp["VRP"][2] + sp["VRP"][4]) / 2)
        yn = yrel(k, (sp["VRN"][2] + sp["VRN"][4]) / 2)
        route.box(top, "Metal2", xr_a - 0.3, yt - 0.1, xv_p + 0.145, yt + 0.1)
        _stack(top, "Metal2", "Metal3", xv_p, yt)
        route.box(top, "Metal3", xv_p - 0.1, min(yt, yp) - 0.1, xv_p + 0.1, max(yt, yp) + 0.1)
        route.box(top, "Metal3", xv_p - 0.1, yp - 0.1, x0 + 0.3, yp + 0.1)
        _stack(top, "Metal2", "Metal4", snap(xr_b - 0.4), yt)
        route.box(top, "Metal4", snap(xr_b - 0.4), yt - 0.1, xv_n + 0.145, yt + 0.1)
        _stack(top, "Metal3", "Metal4", xv_n, yt)
        route.box(top, "Metal3", xv_n - 0.1, min(yt, yn) - 0.1, xv_n + 0.1, max(yt, yn) + 0.1)
        route.box(top, "Metal3", xv_n - 0.1, yn - 0.1, x0 + 0.3, yn + 0.1)
    # reference lines (Metal5) left of ladder B.  Ladder ends: bottom B.vrn = VRP, A.vrn = VRN;
    # top A.vrp = VRP, B.vrp = VRN.  Ladder B's end pin leaves on Metal2, ladder A's on Metal3 over
    # ladder B.  Inner line VRN, outer VRP; at the top the Metal2 traveller (VRN) lands 1.2 um
    # lower so that the Metal3 traveller (VRP) passes over the inner line clear of its stack.
    x_in, x_out = snap(lb.left * d + LINE_X[0]), snap(lb.left * d + LINE_X[1])
    y_bot = LAD.tap_y(b, 0, pitch, lp["n_dummy"])
    y_top = LAD.tap_y(b, n, pitch, lp["n_dummy"])
    xl_b = snap(lpins["vrn"][1])
    route.box(top, "Metal2", x_out - 0.145, y_bot - 0.1, xl_b + 0.3, y_bot + 0.1)       # VRP
    _stack(top, "Metal2", "Metal5", x_out, y_bot)
    _stack(top, "Metal2", "Metal3", snap(xr_a - 0.4), y_bot)                             # VRN
    route.box(top, "Metal3", x_in - 0.145, y_bot - 0.1, snap(xr_a - 0.4), y_bot + 0.1)
    _stack(top, "Metal3", "Metal5", x_in, y_bot)
    y_in_top = snap(y_top - 1.2)
    route.box(top, "Metal2", x_in - 0.145, y_top - 0.1, xl_b + 0.3, y_top + 0.1)        # VRN
    route.box(top, "Metal2", x_in - 0.1, y_in_top - 0.1, x_in + 0.1, y_top + 0.1)
    _stack(top, "Metal2", "Metal5", x_in, y_in_top)
    _stack(top, "Metal2", "Metal3", snap(xr_a - 0.4), y_top)                             # VRP
    route.box(top, "Metal3", x_out - 0.145, y_top - 0.1, snap(xr_a - 0.4), y_top + 0.1)
    _stack(top, "Metal3", "Metal5", x_out, y_top)
    route.box(top, "Metal5", x_in - 0.1, y_bot - 0.145, x_in + 0.1, y_in_top + 0.145)
    route.box(top, "Metal5", x_out - 0.1, y_bot - 0.145, x_out + 0.1, y_top + 0.145)
    route.pin(top, "Metal5", x_out - 0.1, y_top - 0.5, x_out + 0.1, y_top + 0.145, "VRP")
    route.pin(top, "Metal5", x_in - 0.1, y_in_top - 0.5, x_in + 0.1, y_in_top + 0.145, "VRN")
    # VSS: both ladders' p-tap strips to the slices' VSS rails on Metal2 at every VSS boundary
    y_lo, y_hi = y_first, snap(y_first + (n - 1) * H)
    xv = lpins["vss"]
    xs_b = snap((xv[1] + xv[3]) / 2)
    for j in range(0, n // 2 + 1):
        y = snap(y_first + 2 * j * H)
        if y > y_hi + 1e-6:
            break
        route.box(top, "Metal2", xs_b - 0.2, y - 0.2, x0 - 0.1, y + 0.2)
        for x in (xs_b, snap(xa + xs_b)):
            route.via_array(top, "Via1", x - 0.25, y - 0.2, x + 0.25, y + 0.2, enc=(0.05, 0.05))
        route.box(top, "Metal1", x0 - 0.8, y - 0.4, x0 + 0.2, y + 0.4)
        route.via_array(top, "Via1", x0 - 0.7, y - 0.2, x0 - 0.1, y + 0.2, enc=(0.05, 0.05))
    # VDD: the mirrored pairs meet VDD to VDD; a Metal3 spine right of the slices joins the pairs
    xr_sl = snap(x0 + sp["VDD"][3])
    xv_dd = snap(xr_sl + 0.35)
    ys_dd = [snap(y_first + (2 * j + 1) * H) for j in range(n // 2) if y_first + (2 * j + 1) * H <= y_hi + 1e-6]
    for y in ys_dd:
        route.box(top, "Metal1", xr_sl - 0.3, y - 0.4, xv_dd + 0.3, y + 0.4)
        route.via_array(top, "Via1", xv_dd - 0.15, y - 0.3, xv_dd + 0.15, y + 0.3, enc=(0.05, 0.05))
        route.box(top, "Metal2", xv_dd - 0.15, y - 0.35, xv_dd + 0.15, y + 0.35)
        route.via_array(top, "Via2", xv_dd - 0.15, y - 0.3, xv_dd + 0.15, y + 0.3, enc=(0.05, 0.05))
    route.box(top, "Metal3", xv_dd - 0.15, SPINE_BOT, xv_dd + 0.15, ys_dd[-1] + 0.4)
    # VSS: the same at the VSS boundaries, one spine further right (it reaches below the column)
    xv_ss = snap(xv_dd + 0.8)
    ys_ss = [snap(y_first + 2 * j * H) for j in range(n // 2 + 1) if y_first + 2 * j * H <= y_hi + 1e-6]
    for y in ys_ss:
        route.box(top, "Metal1", xr_sl - 0.3, y - 0.4, xv_ss + 0.3, y + 0.4)
        route.via_array(top, "Via1", xv_ss - 0.15, y - 0.3, xv_ss + 0.15, y + 0.3, enc=(0.05, 0.05))
        route.box(top, "Metal2", xv_ss - 0.15, y - 0.35, xv_ss + 0.15, y + 0.35)
        route.via_array(top, "Via2", xv_ss - 0.15, y - 0.3, xv_ss + 0.15, y + 0.3, enc=(0.05, 0.05))
    route.box(top, "Metal3", xv_ss - 0.15, SPINE_BOT - 1.5, xv_ss + 0.15, ys_ss[-1] + 0.4)
    route.pin(top, "Metal3", xv_dd - 0.15, SPINE_BOT, xv_dd + 0.15, SPINE_BOT + 0.5, "VDD")
    route.pin(top, "Metal3", xv_ss - 0.15, SPINE_BOT - 1.5, xv_ss + 0.15, SPINE_BOT - 1.0, "VSS")
    # column-wide lines: bit lines and CKS (Metal5 over the slices' pads)
    for p in [f"BL{i}" for i in range(C.trim_bits())] + [f"BLB{i}" for i in range(C.trim_bits())] + ["CKS"]:
        _, x1, _, x2, _ = sp[p]
        xc = snap(x0 + (x1 + x2) / 2)
        route.box(top, "Metal5", xc - 0.1, y_lo + 0.3, xc + 0.1, y_hi - 0.3)
        route.pin(top, "Metal5", xc - 0.1, y_hi - 1.0, xc + 0.1, y_hi - 0.3, p)
    # predecoded lines right of the slices; each slice's PA/PB exit runs on to its line
    lo, hi = C.addr_split(b)
    xe = snap(x0 + sp["PA"][3])
    xpre = {f"PN{v}": snap(xe + PRE_GAP + PRE_PITCH * v) for v in range(2 ** lo)}
    xpre.update({f"QN{u}": snap(xe + PRE_GAP + PRE_PITCH * (2 ** lo + u)) for u in range(2 ** hi)})
    for p, xc in xpre.items():
        route.box(top, "Metal5", xc - 0.1, y_lo + 0.3, xc + 0.1, y_hi - 0.3)
        route.pin(top, "Metal5", xc - 0.1, y_hi - 1.0, xc + 0.1, y_hi - 0.3, p)
    x_t = snap(max(xpre.values()) + 1.0)
    for k in range(1, n):
        nets = C.slice_nets(b, k)
        for port in ("PA", "PB"):
            y = yrel(k, (sp[port][2] + sp[port][4]) / 2)
            xc = xpre[nets[port]]
            route.box(top, "Metal4", xe - 0.3, y - 0.1, xc + 0.145, y + 0.1)
            _cut(top, "Via4", xc, y)
            route.box(top, "Metal5", xc - 0.145, y - 0.145, xc + 0.145, y + 0.145)
        y = yrel(k, (sp["T"][2] + sp["T"][4]) / 2)
        route.box(top, "Metal4", xe - 0.3, y - 0.1, x_t, y + 0.1)
        route.pin(top, "Metal4", snap(x_t - 0.5), y - 0.1, x_t, y + 0.1, f"th{k}")
    # rails and the rails through the column: labels at the last slice
    for p, lab in (("VIP", "VIP"), ("VIN", "VIN"), ("CLK", "CKC")):
        _, x1, _, x2, _ = sp[p]
        route.pin(top, "Metal4", snap(x0 + x1), y_hi - 1.0, snap(x0 + x2), y_hi, lab)
    return top


# ---------------------------------------------------------------- control block and encoder
def ctrl_cell(b: int, layout=None):
    """adc_ctrl_b<B>: the control block's gates in one row with its routing channel below
    (the encoder's row builder); its I/O (every port but the rails) on Metal3 pins at the
    channel's bottom edge."""
    from ixla.blocks.adc import encoder as E
    insts = [E.Inst(i, r, c) for i, r, c in C.ctrl_insts(b)]
    io = [p for p in C.ctrl_ports(b) if p not in ("VDD", "VSS")]
    return E.gate_row(C.ctrl_name(b), insts, C.logic_specs(), C.logic_template(), io, layout=layout,
                      rails=("VSS", "VDD"))


JOG_TOP = -0.8        # first track of the jog channel under the column
TRK = 0.5             # Metal4 track pitch (jog channel), Metal5 track pitch (th channel)
TH_GAP = 1.0          # core's th exits to the first th-channel track


def _conflict(segs, y, a, b, net):
    """Does a Metal4 wire of `net` at y over [a, b] come within spacing of another net's in segs?"""
    return any(n2 != net and abs(y - y2) < 0.2 + 0.21 - 1e-9 and a < b2 + 0.21 and a2 < b + 0.21
               for y2, a2, b2, n2 in segs)


def top_cell(b: int, layout=None):
    """adc_b<B>: the column (adc_core_b<B>), the control block under it (row mirrored so that
    its I/O face up into a Metal4 jog channel from which the column-wide Metal5 lines drop),
    and the encoder turned upright at the right (I/O facing the column) with a th channel
    between (Metal4 stubs, one Metal5 track per net).  Power: Metal3 VDD and VSS spines right
    of the slices joined by Metal2 to the control block's and the encoder's rails."""
    from ixla.blocks.adc import encoder as E
    ly = layout or new_layout()
    name = C.cell_name(b)
    if ly.has_cell(name):
        return ly.cell(name)
    top = ly.create_cell(name)
    d = ly.dbu
    core = core_cell(b, ly)
    ctl = ctrl_cell(b, ly)
    enc = E.encoder(b, ly)
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    kp = _pins(core)
    tp = _pins(ctl)
    ep = _pins(enc)
    n = 2 ** b
    cb = core.bbox()
    # ---- jog channel and the control block
    to_core = [p for p in C.core_ports(b) if p in tp and p not in ("VDD", "VSS")]      # BL, BLB, PN, QN, CKC, CKS
    ys = {p: snap(JOG_TOP - TRK * i) for i, p in enumerate(to_core)}
    y_io = snap(JOG_TOP - TRK * len(to_core) - 0.6)                  # top of the control block's I/O stubs
    ctl_bot = snap(ctl.bbox().bottom * d)                             # channel bottom (negative)
    x_c = snap(cb.left * d)
    # mirrored (y -> -y): the I/O pins (at ctl_bot) come to y_io
    y_c = snap(y_io + ctl_bot)
    top.insert(db.CellInstArray(ctl.cell_index(), db.Trans(um(x_c), um(y_c)) * db.Trans(db.Trans.M0)))
    xs_line = {}
    for p in to_core:
        if p == "CKC":
            xs_line[p] = snap((kp["CKC"][1] + kp["CKC"][3]) / 2)
        else:
            xs_line[p] = snap((kp[p][1] + kp[p][3]) / 2)
    lp = C.ladder_params(b)
    y_first = snap(LAD.tap_y(b, 1, float(lp["pitch_um"]), lp["n_dummy"]) - H / 2)
    for p in to_core:
        _, x1, y1, x2, y2 = tp[p]
        xi = snap(x_c + (x1 + x2) / 2)
        y = ys[p]
        route.box(top, "Metal3", xi - 0.1, y_io - 0.05, xi + 0.1, y + 0.145)
        _cut(top, "Via3", xi, y)
        xl = xs_line[p]
        route.box(top, "Metal4", min(xi, xl) - 0.145, y - 0.1, max(xi, xl) + 0.145, y + 0.1)
        _cut(top, "Via4", xl, y)
        if p == "CKC":          # up to the comparators' clock rail (Metal4) in the first slice
            ytop = snap(y_first + 1.0)
            route.box(top, "Metal5", xl - 0.1, y - 0.145, xl + 0.1, ytop + 0.145)
            _cut(top, "Via4", xl, ytop)
        else:
            route.box(top, "Metal5", xl - 0.1, y - 0.145, xl + 0.1, y_first + 1.0)
    for p in ("CLK", "SDI", "SCK", "SWE", "SDO"):
        _, x1, y1, x2, y2 = tp[p]
        xi = snap(x_c + (x1 + x2) / 2)
        route.pin(top, "Metal3", xi - 0.1, y_io - 0.5, xi + 0.1, y_io, p)
    # ---- encoder, upright at the right (M45, x <-> y: its I/O edge faces the column, t1 lowest)
    eb = enc.bbox()
    e_bot = snap(eb.bottom * d)                   # I/O edge (negative y in the encoder)
    e_len = snap(eb.right * d)
    x_t = snap(max(kp[f"th{k}"][3] for k in range(1, n)))
    enets = [f"th{k}" for k in range(1, n)] + ["CKS"] + [f"D{j}" for j in range(b)]
    ntr = 2 * len(enets) + 4
    x_e0 = snap(x_t + TH_GAP + TRK * (ntr + 1))
    y_e = snap(max(SPINE_BOT + 3.0, y_first + 2.0 if e_len < cb.height() * d - y_first else SPINE_BOT + 3.0))
    x_e = snap(x_e0 - e_bot)
    top.insert(db.CellInstArray(enc.cell_index(), db.Trans(um(x_e), um(y_e)) * db.Trans(db.Trans.M45)))

    def epin(p):                                   # (x of the pin's middle, y) in the top cell
        _, x1, y1, x2, y2 = ep[p]
        return snap(x_e + (y1 + y2) / 2), snap(y_e + (x1 + x2) / 2)
    ename = {**{f"th{k}": f"t{k}" for k in range(1, n)}, "CKS": "clk", **{f"D{j}": f"d{j}" for j in range(b)}}
    segs = []
    for k in range(1, n):
        y = snap((kp[f"th{k}"][2] + kp[f"th{k}"][4]) / 2)
        segs.append((y, x_t - 0.5, x_t, f"th{k}"))
    y_d = snap(y_io)                                # D outputs end at the I/O level of the control block
    used_x = set()
    for net in enets:
        xp, yp = epin(ename[net])
        if net.startswith("th"):
            y0 = snap((kp[net][2] + kp[net][4]) / 2)
        elif net == "CKS":
            y0 = ys["CKS"]
        else:
            y0 = None
        for i in range(ntr):
            xk = snap(x_t + TH_GAP + TRK * i)
            if xk in used_x:
                continue
            w = [(yp, xk - 0.145, x_e0 - 0.25 + 0.145)]
            if y0 is not None:
                w.append((y0, (x_t - 0.3) if net.startswith("th") else xs_line["CKS"], xk + 0.145))
            if not any(_conflict(segs, *s, net) for s in w):
                break
        else:
            raise RuntimeError(f"{name}: no th-channel track for {net}")
        used_x.add(xk)
        for s in w:
            segs.append((*s, net))
            route.box(top, "Metal4", s[1], s[0] - 0.1, s[2], s[0] + 0.1)
        xv = snap(x_e0 - 0.25)                     # the via outside the encoder, clear of its last track
        route.box(top, "Metal3", xv - 0.145, yp - 0.1, x_e0 + 0.3, yp + 0.1)
        _cut(top, "Via3", xv, yp)
        ya = y0 if y0 is not None else y_d
        route.box(top, "Metal5", xk - 0.1, min(ya, yp) - 0.145, xk + 0.1, max(ya, yp) + 0.145)
        _cut(top, "Via4", xk, yp)
        if y0 is not None:
            _cut(top, "Via4", xk, y0)
        else:
            route.pin(top, "Metal5", xk - 0.1, y_d - 0.145, xk + 0.1, y_d + 0.5, net)
    # ---- power: core spines -> encoder rails (Metal2 below the encoder); control block's rails
    # (extended past its right end) -> encoder rails
    _, xdd1, ydd1, xdd2, _ = kp["VDD"]
    _, xss1, yss1, xss2, _ = kp["VSS"]
    xdd, xss = snap((xdd1 + xdd2) / 2), snap((xss1 + xss2) / 2)
    x_ev = snap(x_e + (ep["vdd"][2] + ep["vdd"][4]) / 2)     # encoder rails (vertical after M45)
    x_es = snap(x_e + (ep["vss"][2] + ep["vss"][4]) / 2)
    y_dd, y_ss = snap(ydd1 + 0.25), snap(yss1 + 0.25)
    for xr in (x_ev, x_es):
        route.box(top, "Metal1", xr - 0.25, snap(y_ss - 3.0), xr + 0.25, y_e + 0.5)
    for xsp, y, xr in ((xdd, y_dd, x_ev), (xss, y_ss, x_es)):
        _stack(top, "Metal2", "Metal3", xsp, y)
        route.box(top, "Metal2", xsp - 0.145, y - 0.2, xr + 0.25, y + 0.2)
        route.via_array(top, "Via1", xr - 0.25, y - 0.2, xr + 0.25, y + 0.2, enc=(0.05, 0.05))
    cw_ = snap(ctl.bbox().right * d)
    xr1, xr2 = snap(x_c + cw_ + 1.0), snap(x_c + cw_ + 2.0)
    y_cs = snap(y_c - 0.25)                     # the control block's VSS rail (mirrored: top)
    y_cd = snap(y_c - 7.91)                     # its VDD rail
    route.box(top, "Metal1", x_c + cw_ - 1.0, y_cs - 0.25, xr1 + 0.3, y_cs + 0.25)
    route.box(top, "Metal1", x_c + cw_ - 1.0, y_cd - 0.25, xr2 + 0.3, y_cd + 0.25)
    y_es, y_ed = snap(y_ss - 2.5), snap(y_ss - 1.5)
    for xv, y0, y1, xr in ((xr1, y_cs, y_es, x_es), (xr2, y_cd, y_ed, x_ev)):
        route.via_array(top, "Via1", xv - 0.25, y0 - 0.2, xv + 0.25, y0 + 0.2, enc=(0.05, 0.05))
        route.box(top, "Metal2", xv - 0.25, y0 - 0.25, xv + 0.25, y1 + 0.25)
        route.box(top, "Metal2", xr - 0.25, y1 - 0.25, xv + 0.25, y1 + 0.25)
        route.via_array(top, "Via1", xr - 0.25, y1 - 0.2, xr + 0.25, y1 + 0.2, enc=(0.05, 0.05))
    route.pin(top, "Metal2", xr2 - 0.25, y_ed - 0.25, xr2 + 0.25, y_ed + 0.25, "VDD")
    route.pin(top, "Metal2", xr1 - 0.25, y_es - 0.25, xr1 + 0.25, y_es + 0.25, "VSS")
    for p in ("VIP", "VIN", "VRP", "VRN"):
        m, x1, y1, x2, y2 = kp[p]
        route.pin(top, m, x1, y1, x2, y2, p)
    return top


# ---------------------------------------------------------------- sign-off
def write_layout(b: int, root) -> dict:
    """GDS and CDL of adc_b<B> into root; the bounding-box area (mm2)."""
    from pathlib import Path
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    c = top_cell(b, ly)
    gds, cdl = root / f"{c.name}.gds", root / f"{c.name}.cdl"
    ly.write(str(gds))
    cdl.write_text(C.netlist(b, "cdl"))
    bb = c.dbbox()
    return dict(gds=gds, cdl=cdl, top=c.name, area_mm2=bb.width() * bb.height() * 1e-6,
                w_um=bb.width(), h_um=bb.height())


def signoff(root, drc_bits=(4, 5, 6), lvs_bits=(4, 5, 6), jobs: int = 2) -> dict:
    """Build adc_b<B> for every B asked, run the kit's full DRC (no density) and deep LVS, two
    at a time; results per B and the layout figures of spec/adc.yaml (area of adc_b6)."""
    import json
    import time
    from concurrent.futures import ThreadPoolExecutor
    from pathlib import Path

    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    root = Path(root)
    out = {}
    t0 = time.time()
    built = {b: write_layout(b, root / f"b{b}") for b in sorted(set(drc_bits) | set(lvs_bits) | {6})}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fut = {}
        for b in lvs_bits:
            x = built[b]
            fut[("lvs", b)] = ex.submit(run_lvs, x["gds"], x["cdl"], x["top"], root / f"b{b}" / "lvs",
                                        ports=C.ports(b), deep=True)
        for b in drc_bits:
            x = built[b]
            fut[("drc", b)] = ex.submit(run_drc, x["gds"], x["top"], root / f"b{b}" / "drc")
        res = {k: f.result() for k, f in fut.items()}
    for b, x in built.items():
        out[b] = dict(x, drc=res.get(("drc", b)), lvs=res.get(("lvs", b)))
    area = built[6]["area_mm2"]
    doc = {"corners": {"layout": {"area": area}}, "area_mm2": {b: x["area_mm2"] for b, x in built.items()},
           "size_um": {b: [x["w_um"], x["h_um"]] for b, x in built.items()},
           "drc": {b: (r.passed, r.errors) for (k, b), r in res.items() if k == "drc"},
           "lvs": {b: r.passed for (k, b), r in res.items() if k == "lvs"}, "seconds": time.time() - t0}
    (root / "adc_layout.json").write_text(json.dumps(doc, indent=1, default=str))
    out["results"] = doc
    return out


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.converter_layout [B ...]: build adc_b<B> (default 4 5 6), DRC and
    deep LVS each, write build/results/adc_layout.json; exit 1 unless all are clean."""
    import json
    import sys

    from ixla import BUILD
    a = sys.argv[1:] if argv is None else argv
    bits = tuple(int(x) for x in a) or C.BITS
    for b in bits:
        C.check_b(b)
    r = signoff(BUILD / "adc_layout", drc_bits=bits, lvs_bits=bits)
    (BUILD / "results").mkdir(parents=True, exist_ok=True)
    (BUILD / "results" / "adc_layout.json").write_text(json.dumps(r["results"], indent=1, default=str))
    ok = True
    for b in bits:
        x = r[b]
        print(f"{x['top']}: {x['w_um']:.1f} x {x['h_um']:.1f} um = {x['area_mm2']:.4f} mm2, "
              f"DRC {'clean' if x['drc'].passed else x['drc'].by_rule}, {x['lvs'].summary()}")
        ok &= x["drc"].passed and x["lvs"].passed
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
