"""Parallel arrays of npn13G2 unit cells: `hbt_array(n)` -> cell `hbt_array_n<n>`.

Every unit is the kit's PCell npn13G2 (Nx=1, le=0.9 µm, we=0.07 µm) in one orientation, on
a pitch equal to its p-tap ring, so neighbouring rings abut into one mesh and each unit's
ring stays closed.  Ixla draws the rest:

- SUB: Metal1 over the whole ring mesh with contacts on a grid (the substrate tie);
- C: a Metal2 strap per row over the units' collector bars (Via1), joined by a Metal2 bus on
  the right;
- B: a Metal2 strap per row under the base bars (Via1), joined by a Metal2 bus on the left;
- E: a Metal3 column per unit column over the emitter pads (Via2), joined by a Metal3 bus
  below the array.

Strap widths follow the current each carries (tech.em_width) at the largest bias the array
is sized for.  The row × column arrangement is the one with the least bounding-box area.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ixla.layout import draw, pcells, tech, tiler
from ixla.layout.tiler import Infeasible as _Infeasible

UNIT = dict(Nx=1, le="0.9u", we="0.07u")   # the unit cell (kit parameter strings)
MAX_N = 128
PORTS = ("C", "B", "E", "SUB")


class ArrayError(ValueError):
    """A bad array request (bad N)."""


def check_n(n) -> int:
    """N as an int in 1..MAX_N, or ArrayError with one line."""
    import re
    bad = ArrayError(f"N must be an integer 1..{MAX_N}, got {n!r}")
    if isinstance(n, bool):
        raise bad
    if isinstance(n, str):
        if not re.fullmatch(r"\s*[+-]?\d+\s*", n):
            raise bad
        n = int(n)
    elif isinstance(n, float):
        if not math.isfinite(n) or n != int(n):
            raise bad
        n = int(n)
    elif not isinstance(n, int):
        raise bad
    if n < 1 or n > MAX_N:
        raise ArrayError(f"N must be an integer 1..{MAX_N}, got {n}")
    return n


def array_name(n: int) -> str:
    return f"hbt_array_n{n}"


# ---------------------------------------------------------------- the unit, measured
@dataclass
class Unit:
    ring: db.Box          # outer box of the p-tap ring (= placement pitch)
    ring_region: db.Region
    hole: db.Box          # inside of the ring
    c_bar: db.Box         # Metal1 collector bar
    b_bar: db.Box         # Metal1 base bar
    e_pad: db.Box         # Metal2 emitter pad
    bbox: db.Box


def measure_unit(cell: db.Cell) -> Unit:
    """Read the unit's ring, bars and pad from the kit's PCell geometry (not retyped)."""
    ly = cell.layout()
    act = [s.polygon for s in cell.shapes(draw.li(ly, "Activ")).each() if s.is_polygon() or s.is_box()]
    ring_poly = max(act, key=lambda p: p.bbox().area())
    ring_region = db.Region(ring_poly)
    ring = ring_poly.bbox()
    hole = (db.Region(ring) - ring_region).merged()
    hole_box = max((p.bbox() for p in hole.each()), key=lambda b: b.area())
    labels = {s.text_string: db.Point(s.text_pos.x, s.text_pos.y)
              for s in cell.shapes(draw.li(ly, "TEXT")).each() if s.is_text()}
    m1 = [s.bbox() for s in cell.shapes(draw.li(ly, "Metal1", "pin")).each()]

    def at(label, boxes):
        p = labels[label]
        hits = [b for b in boxes if b.contains(p)]
        if len(hits) != 1:
            raise RuntimeError(f"npn13G2 PCell: cannot find the {label} terminal shape")
        return hits[0]

    m2 = [s.bbox() for s in cell.shapes(draw.li(ly, "Metal2")).each()]
    return Unit(ring=ring, ring_region=ring_region, hole=hole_box, c_bar=at("C", m1),
                b_bar=at("B", m1), e_pad=at("E", m2), bbox=cell.bbox())


# ---------------------------------------------------------------- the plan (pure geometry)
@dataclass
class Plan:
    n: int
    rows: int
    cols: int
    slots: list                       # (row, col) of each unit, unit index order
    px: int
    py: int
    currents: dict                    # design currents (A)
    rects: dict = field(default_factory=dict)   # layer name -> list of Box (drawing)
    pins: dict = field(default_factory=dict)    # port -> (metal, Box)
    widths: dict = field(default_factory=dict)  # strap name -> width µm
    bbox: db.Box = None
    unit: Unit = None
    cuts: dict = field(default_factory=dict)    # cuts per unit: via1_c, via1_b, via2_e


def unit_current_max(u: Unit) -> float:
    """The largest collector current one unit may carry: the kit's Icmax, or what the Via1
    cuts on its collector bar carry under the EM rule, whichever is less."""
    icmax = pcells.si(pcells.param_default("npn13G2", "Icmax"))
    bar = u.c_bar
    ncut = len(draw.via_cuts("Via1", bar, bar))
    return min(icmax, ncut * tech.em_rules()["via_cut_mA"] * 1e-3)


def plan(n: int, cols: int, u: Unit, *, quick: bool = False) -> Plan:
    """Geometry of an n-unit array in `cols` columns (rows fill bottom-up, the last row's
    units centred).  Everything drawn by Ixla is in `rects`; the units sit at `slots`."""
    em = tech.em_rules()
    rows = math.ceil(n / cols)
    px, py = u.ring.width(), u.ring.height()
    slots = tiler.slots(n, cols)
    i_unit_max = unit_current_max(u)
    i_tot = min(em["i_bias_max_mA"] * 1e-3, n * i_unit_max)
    i_u = i_tot / n
    beta = em["beta_min"]
    cur = dict(total=i_tot, unit=i_u, unit_max=i_unit_max, base_total=i_tot / beta)
    p = Plan(n=n, rows=rows, cols=cols, slots=slots, px=px, py=py, currents=cur, unit=u)
    R = {k: [] for k in ("Metal1", "Metal2", "Metal3", "Via1", "Via2", "Cont")}
    W = p.widths
    up = tech.up_dbu
    gap = tech.to_dbu(tech.min_space("Metal2", wide=True))
    bus_min = em["bus_min_width_um"]
    row_min = up(em["row_strap_min_width_um"])
    mne = tech.to_dbu(tech.rule("Mn_e"))

    def org(r, c):
        return db.Vector(c * px, r * py)

    x_left = u.ring.left
    x_right = u.ring.right + (cols - 1) * px
    y_bottom = u.ring.bottom

    # buses
    w_cbus = up(max(bus_min, tech.em_width(i_tot, "Metal2")))
    w_bbus = up(max(bus_min, tech.em_width(cur["base_total"], "Metal2")))
    w_ebus = up(max(bus_min, tech.em_width(i_tot, "Metal3")))
    W.update(c_bus=w_cbus * tech.DBU, b_bus=w_bbus * tech.DBU, e_bus=w_ebus * tech.DBU)
    cbus_x0 = x_right + gap
    bbus_x1 = x_left - gap
    ebus_y1 = y_bottom - gap

    c_straps, b_straps = [], []
    for r in range(rows):
        cs = sorted(c for rr, c in slots if rr == r)
        i_row = len(cs) * i_u
        # collector strap: from the collector bars up; never closer than Mn.e to the E pad
        c_y0 = max(u.c_bar.bottom, u.e_pad.top + mne)
        w_c = max(u.c_bar.top - c_y0, up(tech.em_width(i_row, "Metal2")), row_min)
        b_y1 = min(u.b_bar.top, u.e_pad.bottom - mne)
        w_b = max(b_y1 - u.b_bar.bottom, up(tech.em_width(i_row / beta, "Metal2")), row_min)
        W["c_row"], W["b_row"] = w_c * tech.DBU, w_b * tech.DBU
        y = r * py
        cb = db.Box(u.ring.left + cs[0] * px, y + c_y0, cbus_x0, y + c_y0 + w_c)
        bb = db.Box(bbus_x1, y + b_y1 - w_b, u.ring.right + cs[-1] * px, y + b_y1)
        c_straps.append(cb)
        b_straps.append(bb)
        R["Metal2"] += [cb, bb]
    # rows must keep the wide-metal spacing between a row's C strap and the next row's B strap
    for r in range(rows - 1):
        if b_straps[r + 1].bottom - c_straps[r].top < gap:
            raise _Infeasible("row straps too wide for the row pitch")
    if rows == 1 and c_straps[0].top > u.ring.top + gap:
        raise _Infeasible("row strap wider than one unit row")
    cbus = db.Box(cbus_x0, min(b.bottom for b in c_straps), cbus_x0 + w_cbus, max(b.top for b in c_straps))
    bbus = db.Box(bbus_x1 - w_bbus, min(b.bottom for b in b_straps), bbus_x1, max(b.top for b in b_straps))
    R["Metal2"] += [cbus, bbus]

    # emitter columns on Metal3
    col_x = []
    for c in sorted({c for _, c in slots}):
        rs = [r for r, cc in slots if cc == c]
        need = up(tech.em_width(len(rs) * i_u, "Metal3"))
        w = max(u.e_pad.width(), need)
        xc = c * px + u.e_pad.center().x
        x0 = draw.snap_down(xc - w // 2)
        col = db.Box(x0, ebus_y1, x0 + w, max(rs) * py + u.e_pad.top)
        R["Metal3"].append(col)
        col_x.append(col)
        W["e_col"] = w * tech.DBU
    ebus = db.Box(min(b.left for b in col_x), ebus_y1 - w_ebus, max(b.right for b in col_x), ebus_y1)
    R["Metal3"].append(ebus)

    # cuts per unit
    for r, c in [] if quick else slots:
        v = org(r, c)
        vc = draw.via_cuts("Via1", u.c_bar.moved(v), c_straps[r])
        vb = draw.via_cuts("Via1", u.b_bar.moved(v), b_straps[r])
        col = next(b for b in col_x if b.contains(u.e_pad.moved(v).center()))
        ve = draw.via_cuts("Via2", u.e_pad.moved(v), col)
        p.cuts = dict(via1_c=len(vc), via1_b=len(vb), via2_e=len(ve))
        R["Via1"] += vc + vb
        R["Via2"] += ve
    p.c_straps, p.b_straps, p.e_cols = c_straps, b_straps, col_x

    # substrate tie: Metal1 on the merged rings, contacts on a grid inside them
    rings = db.Region()
    for r, c in slots:
        rings.insert(u.ring_region.moved(org(r, c)))
    rings.merge()
    R["Metal1"] += [p for p in rings.each()]
    if not quick:
        R["Cont"] += draw.contact_fill(rings, rings.bbox())

    # pins: C, B on their buses (Metal2), E on its bus (Metal3), SUB on the first ring's bottom bar
    r0, c0 = slots[0]
    sub = db.Box(u.ring.left, u.ring.bottom, u.ring.right, u.hole.bottom).moved(org(r0, c0))
    p.pins = {"C": ("Metal2", cbus), "B": ("Metal2", bbus), "E": ("Metal3", ebus), "SUB": ("Metal1", sub)}
    p.rects = R
    box = db.Box()
    for rs in R.values():
        for b in rs:
            box += b.bbox() if isinstance(b, db.Polygon) else b
    for r, c in slots:
        box += u.bbox.moved(org(r, c))
    p.bbox = box
    return p


def strap_resistance(p: Plan) -> dict[str, float]:
    """Series resistance (Ω) the drawn straps and vias add at C, B and E, seen from the pin
    buses (taken as equipotential) with equal unit currents: the power-equivalent lumped value
    R = Σ R_segment · (I_segment / I_total)², using the kit's sheet and via resistances (ITF)."""
    u, n, d = p.unit, p.n, tech.DBU
    rv1, rv2 = tech.via_res("Via1"), tech.via_res("Via2")
    rs2, rs3 = tech.sheet_res("Metal2"), tech.sheet_res("Metal3")
    out = {"C": 0.0, "B": 0.0, "E": 0.0}
    # vias of each unit carry 1/n of the current: n · (R_via/cuts) · (1/n)²
    out["C"] += rv1 / p.cuts["via1_c"] / n
    out["B"] += rv1 / p.cuts["via1_b"] / n
    out["E"] += rv2 / p.cuts["via2_e"] / n
    xc = u.c_bar.center().x
    for r in range(p.rows):
        cs = sorted(c for rr, c in p.slots if rr == r)
        # collector strap: flows right to the C bus; past unit k it carries k+1 units
        cb = p.c_straps[r]
        xs = [c * p.px + xc for c in cs] + [cb.right]
        for k in range(len(cs)):
            out["C"] += rs2 * (xs[k + 1] - xs[k]) / cb.height() * ((k + 1) / n) ** 2
        # base strap: flows left to the B bus; past unit k (from the right) it carries k+1
        bb = p.b_straps[r]
        xs = [bb.left] + [c * p.px + xc for c in cs]
        m = len(cs)
        for k in range(m):
            out["B"] += rs2 * (xs[k + 1] - xs[k]) / bb.height() * ((m - k) / n) ** 2
    ye = u.e_pad.center().y
    for col in p.e_cols:
        rs = sorted(r for r, c in p.slots if col.contains(db.Point(c * p.px + xc, r * p.py + ye)))
        ys = [col.bottom] + [r * p.py + ye for r in rs]
        m = len(rs)
        for k in range(m):
            out["E"] += rs3 * (ys[k + 1] - ys[k]) / col.width() * ((m - k) / n) ** 2
    return out


def best_plan(n: int, u: Unit) -> Plan:
    """The arrangement with the least bounding-box area (the tiler's choice)."""
    cols = tiler.best_cols(n, lambda n, cols: plan(n, cols, u, quick=True))
    return plan(n, cols, u)


def hbt_array(n: int = 16, *, layout: db.Layout | None = None) -> db.Cell:
    """Build the array of `n` npn13G2 units (1..MAX_N) as cell `hbt_array_n<n>` with pins
    C, B, E, SUB.  The cell's bounding box starts at (0, 0).  The plan is kept as
    `cell._plan`-free data: call `array_plan(n)` for the numbers."""
    n = check_n(n)
    ly = layout or pcells.new_layout()
    name = array_name(n)
    if ly.has_cell(name):
        return ly.cell(name)
    unit = pcells.device(ly, "npn13G2", **UNIT)
    u = measure_unit(unit)
    p = best_plan(n, u)
    top = ly.create_cell(name)
    tiler.place(top, unit, p.slots, p.px, p.py)
    for lname, shapes in p.rects.items():
        layer = draw.li(ly, lname)
        for s in shapes:
            top.shapes(layer).insert(s)
    for port, (metal, box) in p.pins.items():
        draw.pin(top, metal, box, port)
    top.transform(db.Trans(-p.bbox.left, -p.bbox.bottom))
    _LAYOUTS.append(ly)
    return top


_LAYOUTS: list = []     # a klayout Cell does not keep its Layout alive


def array_plan(n: int) -> Plan:
    """The plan (arrangement, currents, strap widths, bbox) of the array, without drawing it."""
    n = check_n(n)
    ly = pcells.new_layout()
    u = measure_unit(pcells.device(ly, "npn13G2", **UNIT))
    return best_plan(n, u)
