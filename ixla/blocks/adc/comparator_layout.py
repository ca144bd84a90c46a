"""Layout of the flash-ADC comparator slice `adc_comp_*` (docs/adc_comparator.md), drawn from the
kit's nmos/pmos PCells with Ixla's own routing, on a fixed slice height so that part 2 can stack
slices in a column (alternate slices mirrored about x so that VDD meets VDD and VSS meets VSS).

Floor plan (bottom to top):
    VSS rail: Metal1 over a p-tap strip, full width, at the bottom edge
    nmos row: every nmos, gates contacted on a poly bar above the active
    channel:  one Metal3 track per net (tracks shared by nets whose spans do not overlap);
              nmos terminals reach their track on vertical Metal2 stubs, pmos terminals on
              vertical Metal4 stubs (the two never cross)
    pmos row: every pmos (NWell), gates contacted on a poly bar below the active
    VDD rail: Metal1 over an n-tap strip in the NWell, full width, at the top edge
Pins:
    VIP, VIN, CLK: Metal4 rails running the full slice height near the left edge (they continue
                   through the abutted column)
    VRP, VRN:      Metal3 at the left edge (the ladder side)
    OUTP, OUTN, TP<k>, TN<k>: Metal3 at the right edge (encoder and trim-register side)
    VDD, VSS:      Metal1 rails at the top and bottom edges
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ixla.blocks.adc import comparator as comp
from ixla.layout import route
from ixla.layout.leafkit import new_layout, pcell, rules, snap, um

# geometry constants (µm), checked against the kit's rules in _check_rules()
M2W = 0.20            # Metal2/Metal4 stub width (Mn_a)
M3W = 0.20            # Metal3 track width
TRACK = 0.45          # track pitch (0.20 + 0.21 spacing, on the 5 nm grid with margin)
VIA = 0.19            # Via1..Via3 size
VEND = 0.05           # via end enclosure (V1_c1, Vn_c1)
BAR_GAP = 0.30        # active edge to gate bar
BAR_H = 0.30          # gate bar height (contact 0.16 + 2 x 0.07)
DEV_GAP = 0.60        # between neighbouring devices in a row
STUB_PITCH = 0.45     # minimum distance of two stub centres (0.20 + 0.21 + margin)
RAIL_H = 0.80         # VDD / VSS Metal1 rail height
X0 = 3.40             # first device; the pin rails sit left of it
PIN_RAILS = {"VIP": 0.60, "VIN": 1.40, "CLK": 2.20}   # x of the Metal4 rails
PIN_RAIL_W = 0.40
EDGE_PIN = 0.50       # length of an edge pin along the track
PAD_L = 0.75          # via pads: 0.2 x 0.75 µm holds the Metal1..Metal3 minimum areas
PAD_M1 = 0.45         # Metal1 via pad on a strip: 0.21 x 0.45 µm >= the Metal1 minimum area

# device order in the rows (left to right): inputs around the shared tail, then trim, latch, logic
NROW = ["M4", "M1", "M0", "M2", "M3", "MTN4", "MTN3", "MTN2", "MTN1", "MTN0", "MTP0", "MTP1", "MTP2", "MTP3", "MTP4",
        "M12", "M10", "M11", "M13", "M15", "M25", "M27", "M18", "M19", "M22", "M23"]
PROW = ["M5", "M6", "M14", "M7", "M8", "M9", "M24", "M26", "M16", "M17", "M20", "M21"]
LEFT_PINS = ("VRP", "VRN")
RAIL_PINS = tuple(PIN_RAILS)


def _check_rules():
    r = rules()
    assert M2W >= r["Mn_a"] - 1e-9 and M3W >= r["Mn_a"] - 1e-9
    assert TRACK - M3W >= r["Mn_b"] - 1e-9
    assert STUB_PITCH - M2W >= r["Mn_b"] - 1e-9
    assert VIA >= r["V1_a"] - 1e-9 and VIA >= r["Vn_a"] - 1e-9
    assert VEND >= max(r["V1_c1"], r["Vn_c1"]) - 1e-9
    assert BAR_H >= r["Cnt_a"] + 2 * r["Cnt_d"] - 1e-9


@dataclass
class Term:
    """A terminal that needs a stub into the channel: x of the stub, its net, the row, and the y
    of its via on the device (the end of the stub)."""
    x: float
    net: str
    row: str            # 'n' or 'p'
    y_dev: float


@dataclass
class Plan:
    width: float
    height: float
    tracks: dict = field(default_factory=dict)    # net -> (track y, x lo, x hi)


def ports(p: comp.CompParams) -> tuple:
    return comp.pins(p.trim_bits)


def _ng(m: comp.Mos) -> int:
    return m.ng


def _strips(cell):
    """Metal1 source/drain strips and poly fingers of a kit MOS cell, left to right (µm)."""
    ly = cell.layout()
    d = ly.dbu
    m1 = sorted({(b.left, b.right) for b in (s.bbox() for s in cell.shapes(ly.layer(8, 0)).each())})
    po = sorted({(b.left, b.right) for b in (s.bbox() for s in cell.shapes(ly.layer(5, 0)).each())})
    return [(a * d, b * d) for a, b in m1], [(a * d, b * d) for a, b in po]


def _via(cell, cut, x, y):
    h = VIA / 2
    route.box(cell, cut, x - h, y - h, x + h, y + h)


def _tap(cell, kind, x1, y1, x2, y2):
    """p-tap (Activ in pSD) or n-tap (Activ in the NWell) with contacts; Metal1 is the rail."""
    r = rules()
    route.box(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        e = r["pSD_c"]
        route.box(cell, "pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    route.via_array(cell, "Cont", x1, y1, x2, y2, enc=r["Cnt_c"])


def _place_device(top, m: comp.Mos, x: float, y_act: float, row: str, rail_y: float):
    """Place one kit MOS at x with its active from y_act (nmos: upward; pmos: active top at y_act,
    extending down), draw its gate bar on the channel side and its contacts, and return
    (right edge, [Term]).  Strips on the row's rail net go straight to the rail on Metal1."""
    ly = top.layout()
    wf = snap(m.w / m.ng)
    dev = pcell(ly, "nmos" if m.kind == "n" else "pmos", w=f"{snap(m.w):g}u", l=f"{snap(m.l):g}u", ng=m.ng)
    strips, gates = _strips(dev)
    y0 = y_act if row == "n" else snap(y_act - wf)          # bottom of the active
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans(um(x), um(y0))))
    strips = [(snap(a + x), snap(b + x)) for a, b in strips]
    gates = [(snap(a + x), snap(b + x)) for a, b in gates]
    rail = "VSS" if row == "n" else "VDD"
    terms = []
    # source/drain nets of the strips: even strips 'source', odd 'drain' (the kit devices are
    # symmetric; LVS matches by connectivity)
    nets = [m.s if i % 2 == 0 else m.d for i in range(len(strips))]
    # channel-side end of the active
    y_in = y0 + wf if row == "n" else y0
    sgn = 1 if row == "n" else -1
    for (a, b), net in zip(strips, nets):
        c = snap((a + b) / 2)
        if net == rail:
            if row == "n":
                route.box(top, "Metal1", a, rail_y, b, y0 + wf)
            else:
                route.box(top, "Metal1", a, y0, b, rail_y)
            continue
        # Via1 at the channel-side end of the strip, Metal1 widened to enclose it
        vy = snap(y_in - sgn * (VEND + VIA / 2))
        # (0.45 µm long: the Metal1 minimum area holds on the narrowest finger too)
        route.box(top, "Metal1", c - 0.105, vy + sgn * (VIA / 2 + VEND), c + 0.105,
                  vy + sgn * (VIA / 2 + VEND - PAD_M1))
        terms.append(Term(c, net, row, vy))
    # gate bar on the channel side
    b0 = snap(y_in + sgn * BAR_GAP)
    b1 = snap(b0 + sgn * BAR_H)
    ya, yb = min(b0, b1), max(b0, b1)
    x_right = strips[-1][1] + 0.07             # right end of the active
    long_l = m.l >= 0.47
    if long_l:                                  # stub above the middle finger
        g = gates[len(gates) // 2]
        xg = snap((g[0] + g[1]) / 2)
        bar_r = gates[-1][1]
    else:                                       # stub beyond the device's right end
        xg = snap(strips[-1][1] + STUB_PITCH + 0.1)
        bar_r = xg + 0.15
        x_right = bar_r
    for a, b in gates:                          # fingers up/down to the bar
        if row == "n":
            route.box(top, "GatPoly", a, y0 + wf, b, yb)
        else:
            route.box(top, "GatPoly", a, ya, b, y0)
    route.box(top, "GatPoly", gates[0][0], ya, bar_r, yb)
    route.box(top, "Metal1", gates[0][0], ya, bar_r, yb)
    r = rules()
    route.via_array(top, "Cont", gates[0][0], ya, bar_r, yb, enc=r["Cnt_d"])
    terms.append(Term(xg, m.g, row, snap((ya + yb) / 2)))
    return snap(x_right), terms


def _row_devices(p: comp.CompParams, order: list[str]) -> list[comp.Mos]:
    devs = {m.name: m for m in comp.devices(p)}
    out = [devs[n] for n in order if n in devs]
    missing = [m.name for m in comp.devices(p) if m.name not in NROW + PROW]
    if missing:
        raise ValueError(f"devices not placed by the layout: {missing}")
    return out


def _assign_tracks(spans: dict[str, tuple[float, float]], fixed_first: list[str]) -> dict[str, int]:
    """Left-edge channel routing: nets sorted by left end share a track when their spans are
    at least 0.6 µm apart.  Returns net -> track index."""
    order = sorted(spans, key=lambda n: (spans[n][0], spans[n][1]))
    ends: list[float] = []
    out = {}
    for n in order:
        lo, hi = spans[n]
        for i, e in enumerate(ends):
            if lo > e + 0.6:
                out[n] = i
                ends[i] = hi
                break
        else:
            out[n] = len(ends)
            ends.append(hi)
    return out


def slice_height(p: comp.CompParams | None = None) -> float:
    """The height the cell needs (µm) for these parameters (before rounding to the pitch)."""
    return _build(p or comp.design(), None, dry=True)


def comparator_cell(p: comp.CompParams | None = None, pitch: float | None = None, layout=None):
    """Build the comparator slice for design `p` at slice height `pitch` (µm; default: the
    slice_pitch of comparator.yaml).  Returns the klayout Cell."""
    p = p or comp.design()
    pitch = float(comp.design_data()["layout"]["slice_pitch"]) if pitch is None else float(pitch)
    ly = layout or new_layout()
    name = comp.cell_name(p)
    if ly.has_cell(name):
        return ly.cell(name)
    top = ly.create_cell(name)
    _build(p, top, pitch=pitch)
    return top


def _build(p: comp.CompParams, top, pitch: float | None = None, dry: bool = False):
    _check_rules()
    r = rules()
    ly = top.layout() if top is not None else new_layout()
    cell = top if top is not None else ly.create_cell("_dry")
    ndev = _row_devices(p, NROW)
    pdev = _row_devices(p, PROW)
    wf_n = max(m.w / m.ng for m in ndev)
    wf_p = max(m.w / m.ng for m in pdev)
    # vertical plan
    y_n = snap(RAIL_H + 0.40)                                 # nmos active bottom
    n_top = y_n + wf_n + BAR_GAP + BAR_H                      # top of the highest gate bar
    # place the nmos row (needs only y); the pmos row is placed after the channel is sized,
    # its x positions do not depend on y
    terms: list[Term] = []
    x = X0
    for m in ndev:
        xr, t = _place_device(cell, m, x, y_n, "n", RAIL_H)
        terms += t
        x = snap(xr + DEV_GAP)
    xn_end = x
    # pmos x positions: a dry placement far away to read their terminals' x
    scratch = ly.create_cell("_scratch_p")
    x = X0
    pplace = []
    for m in pdev:
        pplace.append(x)
        xr, t = _place_device(scratch, m, x, 100.0, "p", 200.0)
        terms += t
        x = snap(xr + DEV_GAP)
    xp_end = x
    ly.delete_cell(scratch.cell_index())
    width = snap(max(xn_end, xp_end) + 1.2)
    # channel: spans of every net over its stubs, extended to its pin
    spans: dict[str, list[float]] = {}
    for t in terms:
        lo, hi = spans.get(t.net, (t.x, t.x))
        spans[t.net] = [min(lo, t.x), max(hi, t.x)]
    for n in ports(p):
        if n in ("VDD", "VSS"):
            continue
        if n not in spans:
            raise ValueError(f"pin {n} has no terminal in the layout")
        if n in LEFT_PINS:
            spans[n][0] = 0.0
        elif n in RAIL_PINS:
            spans[n][0] = PIN_RAILS[n] - 0.2
        else:
            spans[n][1] = width
    spans = {n: (max(0.0, snap(a - 0.15)), min(width, snap(b + 0.15))) for n, (a, b) in spans.items()}
    track = _assign_tracks(spans, [])
    ntr = max(track.values()) + 1
    y_t0 = snap(n_top + 0.50)                                 # first track centre
    y_tl = y_t0 + (ntr - 1) * TRACK                           # last track centre
    p_bot = y_tl + 0.50                                       # lowest pmos gate bar bottom
    y_p = snap(p_bot + BAR_H + BAR_GAP + wf_p)                # pmos active top
    need = snap(y_p + 1.30 + RAIL_H - 0.40)
    if dry:
        return need
    if pitch + 1e-9 < need:
        raise ValueError(f"slice pitch {pitch:g} um below the {need:g} um these parameters need")
    # stretch: spare height goes to the channel (pmos row moves up)
    spare = snap(pitch - need)
    y_p = snap(y_p + spare)
    H = snap(pitch)
    # pmos row
    for m, x in zip(pdev, pplace):
        _place_device(cell, m, x, y_p, "p", H - RAIL_H)
    # rails and taps
    route.box(cell, "Metal1", 0, 0, width, RAIL_H)
    _tap(cell, "p", 0.30, 0.20, width - 0.30, RAIL_H - 0.20)
    route.box(cell, "Metal1", 0, H - RAIL_H, width, H)
    _tap(cell, "n", 0.30, H - RAIL_H + 0.20, width - 0.30, H - 0.30)   # NWell encloses it by 0.3
    nw_bot = snap(y_p - wf_p - 0.31 - 0.0)
    route.box(cell, "NWell", 0, min(nw_bot, p_bot + spare - 0.31), width, H)
    # tracks
    ys = {n: snap(y_t0 + i * TRACK) for n, i in track.items()}
    for n, (a, b) in spans.items():
        route.box(cell, "Metal3", a, ys[n] - M3W / 2, b, ys[n] + M3W / 2)
    # stubs
    for t in terms:
        yt = ys[t.net]
        if t.row == "n":
            _via(cell, "Via1", t.x, t.y_dev)
            route.box(cell, "Metal2", t.x - M2W / 2, t.y_dev - VIA / 2 - VEND, t.x + M2W / 2, yt + VIA / 2 + VEND)
            _via(cell, "Via2", t.x, yt)
        else:
            yd = snap(t.y_dev - 100.0 + y_p)                  # from the scratch placement
            _via(cell, "Via1", t.x, yd)
            pad = (t.x - M2W / 2, yd - VIA / 2 - VEND - (PAD_L - VIA - 2 * VEND), t.x + M2W / 2, yd + VIA / 2 + VEND)
            route.box(cell, "Metal2", *pad)        # long enough for the minimum area
            _via(cell, "Via2", t.x, yd)
            route.box(cell, "Metal3", *pad)
            _via(cell, "Via3", t.x, yd)
            route.box(cell, "Metal4", t.x - M2W / 2, yt - VIA / 2 - VEND, t.x + M2W / 2, yd + VIA / 2 + VEND)
            _via(cell, "Via3", t.x, yt)
    # pins
    for n, xr in PIN_RAILS.items():
        _via(cell, "Via3", xr, ys[n])
        route.pin(cell, "Metal4", xr - PIN_RAIL_W / 2, 0, xr + PIN_RAIL_W / 2, H, n)
    for n in ports(p):
        if n in PIN_RAILS or n in ("VDD", "VSS"):
            continue
        a, b = (0.0, EDGE_PIN) if n in LEFT_PINS else (width - EDGE_PIN, width)
        route.pin(cell, "Metal3", a, ys[n] - M3W / 2, b, ys[n] + M3W / 2, n)
    route.pin(cell, "Metal1", 0, 0, width, RAIL_H, "VSS")
    route.pin(cell, "Metal1", 0, H - RAIL_H, width, H, "VDD")
    return cell


def layout_png(cell, out, window: tuple | None = None, size=(1400, 420)):
    """A picture of `cell` with the kit's layer colours (klayout's renderer); window = (x1, y1,
    x2, y2) in µm to show a part."""
    import tempfile
    from pathlib import Path

    import klayout.lay as lay

    from ixla.layout import tech
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tdir:
        gds = Path(tdir) / "c.gds"
        ly = db.Layout()
        ly.dbu = cell.layout().dbu
        ly.create_cell(cell.name).copy_tree(cell)
        ly.write(str(gds))
        v = lay.LayoutView()
        v.load_layout(str(gds), True)
        v.load_layer_props(str(tech.lyp_file()))
        v.max_hier()
        v.zoom_box(db.DBox(*window)) if window else v.zoom_fit()
        v.save_image(str(out), *size)
    return out


# ---------------------------------------------------------------- views
VIEWS = ("gds", "spice", "cdl", "sym", "lef")
USES = {"VDD": "POWER", "VSS": "GROUND", "CLK": "CLOCK"}
SIDES = {"VIP": "left", "VIN": "left", "VRP": "left", "VRN": "left", "CLK": "left",
         "OUTP": "right", "OUTN": "right", "VDD": "top", "VSS": "bottom"}


def write_views(p: comp.CompParams | None = None, root=None, views=VIEWS, pitch: float | None = None):
    """Build the comparator and write its views into root/<cell>/ (default build/cells/): .gds
    .spice .cdl .sym .lef.  Files appear together or not at all (written in a scratch folder,
    moved into place when every view succeeded).  Returns the folder."""
    import os
    import shutil
    import tempfile
    from pathlib import Path

    from ixla import BUILD
    from ixla.views import lef, pins, sym

    p = p or comp.design()
    cell = comparator_cell(p, pitch=pitch)
    name = cell.name
    root = Path(root or BUILD / "cells")
    root.mkdir(parents=True, exist_ok=True)
    final = root / name
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=root))
    try:
        texts = {}
        if "gds" in views:
            cell.layout().write(str(tmp / f"{name}.gds"))
        if "spice" in views:
            texts["spice"] = comp.spice(p)
        if "cdl" in views:
            texts["cdl"] = comp.cdl(p)
        if "sym" in views:
            sides = dict(SIDES, **{f"T{s}{k}": "right" for s in "PN" for k in range(p.trim_bits)})
            texts["sym"] = sym.symbol(name, list(ports(p)), sides=sides,
                                      title=f"DD double-tail comparator, {p.trim_bits}b/side offset trim")
        if "lef" in views:
            texts["lef"] = lef.library([lef.macro(cell, USES)])
        for ext, t in texts.items():
            (tmp / f"{name}.{ext}").write_text(t)
        got = set(pins.cell_pins(cell))
        if got != set(ports(p)):
            raise RuntimeError(f"{name}: GDS pins {sorted(got)} != ports {list(ports(p))}")
        final.mkdir(parents=True, exist_ok=True)
        for f in tmp.iterdir():
            os.replace(f, final / f.name)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return final


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.comparator_layout [OUTDIR]: views of the comparator of
    comparator.yaml into OUTDIR/<cell>/ (default build/cells)."""
    import sys

    from ixla import BUILD
    a = sys.argv[1:] if argv is None else argv
    print(write_views(root=a[0] if a else BUILD / "cells"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
