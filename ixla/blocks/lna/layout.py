"""Layout of the single-stage cascode LNA lna_n<N> in one cell, placed and routed by Ixla.

The device list is ixla.blocks.lna.netlist's (the same source as the LNA's SPICE and CDL), so the
layout follows the circuit's parameters.  Floorplan (y up):

    row A   MIM capacitors (cmim leaves), pins hanging below them on Metal3; in the same
            band the antenna diodes (one column, over Q1's emitter drop, under a capacitor
            whose lower plate is the substrate's net) and the decoupling's series resistor
            (right of the capacitors); the output snubber (CAP_ABOVE) in the pocket above a
            lower capacitor of its ground net, its resistor lying along the pocket's top
    channel one horizontal Metal4 track per net (wide for the grounds, the emitter/input nets)
    row B   HBT arrays (rotated so E faces the channel), poly resistors, nmos mirror, tops
            aligned under the channel; the supply decoupling capacitor (CAP_OVER_B) lies over
            its right end (the bias blocks) and the channel's lowest tracks, on Metal5 and up

Every row-B pin drops to its net's track on a vertical Metal3 line (Via3 where it lands), every
capacitor pin on a Metal5 line (Via4), so the two rows never cross each other; Metal3 is
free over the resistors and the mirror, and the arrays' C/B/E leave at their top edge, so
the lines never cross a device's own Metal3.  Q1's emitter line is as wide as its emitter
bus and lands on the first track next to the array (GND, or GNDRF with split grounds); the
input (IN) track is the second.  The substrate is tied through the mirror's p-tap and the
arrays' own ring meshes to the substrate's net (GND, or GNDB with split grounds: then GNDRF
touches no p-tap).  The antenna diodes (ixla.layout.diode leaves: dantenna with its p-tap,
dpantenna with its n-tap, a series chain of dpantennas as one string leaf) lie along x, one
under the other in a column; each net of the column has its own x slot across it, where every
stripe of that net is stacked up to Metal3 and its drop comes down over the stripes below,
past row A's tabs, to its track.  The column uses Activ to Metal3 only and row A's capacitors
Metal5 and up, so it takes no width or height of its own.
Pins (netlist.pins: IN, OUT, VCC, GND, IREF, or GNDRF and GNDB for GND) are Metal4 labels on
their tracks.

    python -m ixla.blocks.lna.layout [N] OUTDIR   ->  OUTDIR/lna_n<N>.gds, lna_n<N>_layout.cdl
    (the chosen design's values from ixla/blocks/lna/design.yaml; N defaults to the design's)
"""
import re
import sys
from pathlib import Path

import klayout.db as db

from ixla.blocks.lna import netlist as nl
from ixla.blocks.array import layout as array
from ixla.layout import capacitor, nmos_mirror, resistor, route, tech
from ixla.layout.leafkit import new_layout, rules, snap, um

GAP = 2.5            # between row-B blocks: room for an escape line
CAP_GAP = 3.0        # between capacitors
TRACK_SPACE = 0.6
TRACK_W = {"GND": 3.0, "GNDRF": 3.0, "GNDB": 3.0, "IN": 2.0, "x1": 2.0, "col": 2.0, "VCC": 2.0,
           "vcas": 2.0}
# GND, or with split grounds GNDRF (Q1's emitters) first; GNDB (every other return) after IN
TRACK_ORDER = ["GND", "GNDRF", "IN", "GNDB", "x1", "col", "VCC", "cdx", "vcas", "fb", "OUT", "IREF",
               "nr", "br1", "dm2", "nb", "bref"]
V_MIN = 0.3          # narrowest Metal3 drop (one Via3 with its enclosures fits in 0.29)
V_SPACE = 0.3        # least clearance between drops of different nets
# a pin sits on its track right above this block's drop (else at the track's left end)
PIN_AT = {"GND": ("Q1", "E"), "GNDRF": ("Q1", "E")}
# a pin landed on an array's base bus instead of a track: the bus is widened outside the array
# by BUS_EXT µm and stacked Metal2+Metal3+Metal4 over its whole length (via arrays), its Metal3
# drop to the track is as wide, and the pin is the Metal4 plate at the bus's middle.  Then no
# drop, via or track is in series with every Q1 base (post-layout NF, docs/lna_signoff.md)
PIN_ON_BUS = {"IN": ("Q1", "B")}
BUS_EXT = 3.0
# array buses stacked Metal2+Metal3+Metal4 over their whole length, with a drop as wide as the
# bus, and how far each is widened outside the array (µm): the input's base bus (IN), Q1's
# collector bus, Q2's base and collector buses (x1, vcas, col: their R is in series with the cascode's emitter and
# base, post-layout NF and S11, docs/lna_signoff.md)
STACKED_BUS = {("Q1", "B"): BUS_EXT, ("Q1", "C"): 0.0, ("Q2", "B"): BUS_EXT, ("Q2", "C"): 0.0}
# orientation of each array in row B (E must face the channel above): "flip" mirrors it
# top-down (B bus left, C bus right), "rot180" turns it (C left, B right).  Q1's collector bus
# then faces Q2's emitter bus, and Q2's base bus the cascode's divider and decoupling.
ORIENT = {"Q1": "flip", "Q2": "rot180"}
# row A: capacitors in this order of the first of their nets found here (else device order):
# CF by IN, the cascode-base decoupling CD over Q1/Q2, COUT beside it, CB last
CAP_ORDER = ["IN", "vcas", "col", "nb"]
# a resistor at least this wide (µm) is placed on its side (turned 270°, terminal a left, b right)
RES_LIE_W = 6.0
# the diode column: space between two leaves (µm; NW.b1 when both hold an n-well), and how far
# the net slots keep from the stripes' ends (the string's Metal1 straps are there)
DIO_GAP = 0.6
DIO_SLOT_END = 1.4
# capacitors laid over row B instead of in row A (device names): the supply decoupling, whose
# lower plate is the substrate's net.  Its Metal5 plate covers the right end of row B (the bias
# blocks) and the channel up to the top of that net's track, where Via4s tie it down; its
# upper plate leaves on a TopMetal1 line up to the resistor in series with it (beside row A),
# or down onto a Metal5 island over its net's track when there is none
CAP_OVER_B = ("CDEC",)
OVER_TM1_W = 2.5     # TopMetal1 line out of the upper plate (TM1.a 1.64)
OVER_ISLAND = 2.0    # Metal5 island (TopVia1 landing) above the series resistor's pin
# capacitors laid in row A's band above a lower row-A capacitor (the host) whose lower plate is
# on the same net (device names): the output snubber's capacitor.  The pocket is the free band
# above the host, right of the row-A capacitor beside it, up to the row's top.  The capacitor's
# Metal5 lower plate is joined to the host's on Metal5 across ABOVE_GAP; the resistor in series
# with its upper plate lies along the pocket's top, its far end next to the neighbouring
# capacitor on the left, whose lower plate must be that far end's net (a Metal5 strap joins
# them); the upper plate reaches the resistor's near end on a TopMetal1 line (TopVia1 onto a
# Metal5 island there).  The node between them needs no track, and the pair adds no area.
CAP_ABOVE = ("CSN",)
ABOVE_GAP = 1.0      # host's lower plate to the capacitor's (Metal5 joined): MIM and TM1 clear
ABOVE_SPACE = 1.0    # between the resistor and the neighbouring plate, and the resistor and the capacitor
ABOVE_SIDE = 2.0     # the capacitor's plate to the neighbouring capacitor's (TM1.b with the plates' margins)


def _u(v) -> float:
    """'36.515u' -> 36.515 (µm)."""
    m = re.fullmatch(r"([0-9.eE+-]+)u", str(v))
    return float(m.group(1)) if m else float(v) * 1e6


def cell_pins(cell) -> dict:
    """{label: (metal, (x1, y1, x2, y2) µm)} of a cell's top-level pins: each text label on
    a <metal>.text layer with the <metal>.pin rectangle under it."""
    ly, d = cell.layout(), cell.layout().dbu
    out = {}
    for m in route.METALS:
        t_li = ly.find_layer(*tech.layer(m, "text"))
        p_li = ly.find_layer(*tech.layer(m, "pin"))
        if t_li is None:
            continue
        for s in cell.shapes(t_li).each():
            if not s.is_text():
                continue
            pt = s.text.trans.disp
            boxes = [b.bbox() for b in cell.shapes(p_li).each()] if p_li is not None else []
            hit = [b for b in boxes if b.contains(db.Point(pt.x, pt.y))]
            if not hit:
                raise RuntimeError(f"{cell.name}: label {s.text.string} has no pin shape")
            b = min(hit, key=lambda b: b.area())
            out[s.text.string] = (m, (b.left * d, b.bottom * d, b.right * d, b.top * d))
    return out


class Block:
    """A placed leaf: cell, transformation, and which LNA net each of its pins carries.
    `column` (the diodes): blocks of one column are stacked at one x; `slots` {net: (x1, x2)}
    is where each net of the column rises."""

    def __init__(self, cell, conns: dict, orient: str | None = None):
        if orient not in (None, "rot180", "flip", "rot270", "rot90"):
            raise ValueError(f"orientation {orient!r}: None, 'rot180', 'flip', 'rot270' or 'rot90'")
        self.cell, self.conns, self.orient = cell, conns, orient
        self.trans = db.Trans()
        self.pins = cell_pins(cell)
        self.column, self.slots = None, {}

    def size(self):
        b = self.cell.bbox()
        return b.width() * tech.DBU, b.height() * tech.DBU

    def place(self, x_left: float, y_ref: float, align: str):
        """Put the block's bbox left edge at x_left and its top (align='top') or bottom edge
        at y_ref."""
        b = self.cell.bbox()
        rot = {"rot180": db.Trans(2, False, 0, 0), "flip": db.Trans(db.Trans.M0), "rot270": db.Trans(3, False, 0, 0),
               "rot90": db.Trans(1, False, 0, 0), None: db.Trans()}[self.orient]
        bb = b.transformed(rot)
        dy = um(y_ref) - (bb.top if align == "top" else bb.bottom)
        self.trans = db.Trans(um(x_left) - bb.left, dy) * rot

    def bbox(self):
        b = self.cell.bbox().transformed(self.trans)
        d = tech.DBU
        return (b.left * d, b.bottom * d, b.right * d, b.top * d)

    def pin(self, name):
        m, (x1, y1, x2, y2) = self.pins[name]
        b = db.Box(um(x1), um(y1), um(x2), um(y2)).transformed(self.trans)
        d = tech.DBU
        return m, (b.left * d, b.bottom * d, b.right * d, b.top * d)


class OverCap:
    """A capacitor laid over row B: its device, its plates cell (capacitor.plates) and the
    block of the resistor in series with its upper plate (None when there is none)."""

    def __init__(self, dev, cell, feed):
        self.dev, self.cell, self.feed = dev, cell, feed
        self.trans = db.Trans()


class AboveCap:
    """A capacitor laid in row A's band above a host capacitor (CAP_ABOVE): its device, its
    plates cell (capacitor.plates), the block of the resistor in series with its upper plate
    (lying, the far end `far_pin` on the left, the capacitor's end `cap_pin` on the right) and
    the net of that far end."""

    def __init__(self, dev, cell, res, far_pin, cap_pin):
        self.dev, self.cell, self.res = dev, cell, res
        self.far_pin, self.cap_pin = far_pin, cap_pin
        self.far = res.conns[far_pin]
        self.trans = db.Trans()


def _group(devs):
    """HBT units grouped into arrays by name prefix ('Q1_3' -> 'Q1'), other devices by name."""
    arrays, others = {}, []
    for d in devs:
        if d.kind == "npn":
            key = d.name.rsplit("_", 1)[0]
            arrays.setdefault(key, []).append(d)
        else:
            others.append(d)
    return arrays, others


def _series_res(d, devs, pins):
    """The resistor in series with capacitor d's upper plate: the one other device on that
    node, which is no pin (None if there is none)."""
    top_n = d.nodes[0]
    r = [x for x in devs if top_n in x.nodes and x is not d]
    if len(r) == 1 and r[0].kind == "res" and top_n in r[0].nodes[:2] and top_n not in pins:
        return r[0]
    return None


def _blocks(p, ly, over_b=CAP_OVER_B, above=CAP_ABOVE):
    devs = nl.devices(p)
    arrays, others = _group(devs)
    byname = {d.name: d for d in others}
    row_b, row_a = [], []
    for key in ("Q1", "Q2"):
        units = arrays[key]
        c, b, e, _ = units[0].nodes
        row_b.append(Block(array.hbt_array(len(units), layout=ly), {"C": c, "B": b, "E": e},
                           orient=ORIENT[key]))
        row_b[-1].name = key

    def res(d):
        w = _u(d.params["w"])
        cell = resistor.resistor(d.model, w, _u(d.params["l"]), layout=ly)
        # a wide resistor (the collector load sized for its current density and self-heating)
        # lies on its side, terminal a left and b right: row B's height has room, its width not
        return Block(cell, {"a": d.nodes[0], "b": d.nodes[1]}, orient="rot270" if w >= RES_LIE_W else None)

    bias_q = [k for k in arrays if k not in ("Q1", "Q2")]
    # each bias HBT's base resistor sits beside it; every other resistor goes in device order
    base_res = {}
    for k in bias_q:
        base = arrays[k][0].nodes[1]
        r = [d for d in others if d.kind == "res" and base in d.nodes[:2]]
        if len(r) == 1:
            base_res[k] = r[0]
    paired = {d.name for d in base_res.values()}
    # capacitors laid over row B (CAP_OVER_B), and the resistor in series with each one's upper
    # plate (its node touching nothing else and no pin): that resistor goes beside row A
    over = [d for d in others if d.kind == "cap" and d.name in over_b
            and int(d.params.get("m", 1)) == 1]
    feeds = {}
    for d in over:
        top_n = d.nodes[0]
        users = [x for x in devs if top_n in x.nodes]
        r = [x for x in users if x is not d]
        if len(r) == 1 and r[0].kind == "res" and top_n in r[0].nodes[:2] \
                and top_n not in nl.pins(p):
            feeds[d.name] = r[0]
    fed = {r.name for r in feeds.values()}
    # capacitors laid above a host in row A's band (CAP_ABOVE) with their series resistors
    abv = {}
    for d in others:
        if d.kind == "cap" and d.name in above and int(d.params.get("m", 1)) == 1 \
                and d not in over:
            r = _series_res(d, devs, nl.pins(p))
            if r is not None and r.name not in fed and r.name not in paired:
                abv[d.name] = (d, r)
    fed |= {r.name for _, r in abv.values()}
    for d in others:
        if d.kind == "res" and d.name not in paired and d.name not in fed:
            row_b.append(res(d))
    mos = [d for d in others if d.kind == "nmos"]
    if len(mos) != 2:
        raise ValueError(f"expected one nmos mirror pair, found {len(mos)} nmos")
    n1, n2 = mos
    w1, w2 = _u(n1.params["w"]), _u(n2.params["w"])
    ratio = round(w2 / w1)
    if abs(ratio * w1 - w2) > 1e-6 or n1.params["l"] != n2.params["l"] or n1.nodes[1] != n2.nodes[1]:
        raise ValueError("N1/N2 are not a mirror pair of integer ratio with a common gate")
    mir = nmos_mirror.nmos_mirror(ratio, w1, _u(n1.params["l"]), int(n1.params["ng"]),
                                  split_sources=True, layout=ly)
    row_b.append(Block(mir, {"iref": n1.nodes[0], "iout": n2.nodes[0], "sref": n1.nodes[2],
                             "sout": n2.nodes[2], "vss": n1.nodes[3]}))
    for qname in bias_q:
        if qname in base_res:
            row_b.append(res(base_res[qname]))
        units = arrays[qname]
        c, b, e, _ = units[0].nodes
        row_b.append(Block(array.hbt_array(len(units), layout=ly), {"C": c, "B": b, "E": e},
                           orient="rot180"))
    # the antenna diodes: one column in row A's band, over Q1's emitter drop (placed by
    # _place_column_in_band once the drops are known)
    column = _diode_column([d for d in others if d.kind == "dio"], devs, nl.pins(p), ly)
    kinds = {d.kind for d in others} - {"res", "nmos", "cap", "dio"}
    if kinds:
        raise ValueError(f"no placement for device kinds {sorted(kinds)}")
    def cap_rank(d):
        hit = [CAP_ORDER.index(x) for x in d.nodes[:2] if x in CAP_ORDER]
        return min(hit) if hit else len(CAP_ORDER)
    for d in sorted((d for d in others if d.kind == "cap" and d not in over
                     and d.name not in abv), key=cap_rank):
        cell = capacitor.capacitor(_u(d.params["w"]), _u(d.params["l"]), layout=ly)
        for _ in range(int(d.params.get("m", 1))):      # m equal squares side by side
            row_a.append(Block(cell, {"top": d.nodes[0], "bot": d.nodes[1]}))
    if over:
        # the input's resistors right after the arrays: the input's track then ends before the
        # plate over row B, and no input line runs under it
        q_in = arrays["Q1"][0].nodes[1]
        arr = [b for b in row_b if getattr(b, "name", None) in ("Q1", "Q2")]
        rest = [b for b in row_b if b not in arr]
        row_b[:] = arr + [b for b in rest if q_in in b.conns.values()] + \
            [b for b in rest if q_in not in b.conns.values()]
    overs = []
    for d in over:
        cell = capacitor.plates(_u(d.params["w"]), _u(d.params["l"]), layout=ly)
        feed = feeds.get(d.name)
        fblk = None
        if feed is not None:
            fblk = res(feed)
            side = "a" if feed.nodes[0] == d.nodes[0] else "b"
            if fblk.orient is not None:
                raise ValueError(f"R{feed.name}: a series resistor of an over-row-B capacitor "
                                 "must stand upright")
            # the capacitor's terminal at the resistor's top (pin b is the upright leaf's top)
            fblk.orient = "rot180" if side == "a" else None
            fblk.cap_pin, fblk.track_pin = side, ("b" if side == "a" else "a")
        overs.append(OverCap(d, cell, fblk))
    aboves = []
    for d, r in abv.values():
        cap_pin = "a" if r.nodes[0] == d.nodes[0] else "b"
        far_pin = "b" if cap_pin == "a" else "a"
        # lying: rot270 puts terminal a left, rot90 terminal b left; the far end goes left
        rblk = Block(resistor.resistor(r.model, _u(r.params["w"]), _u(r.params["l"]), layout=ly),
                     {"a": r.nodes[0], "b": r.nodes[1]}, orient="rot270" if far_pin == "a" else "rot90")
        aboves.append(AboveCap(d, capacitor.plates(_u(d.params["w"]), _u(d.params["l"]), layout=ly),
                               rblk, far_pin, cap_pin))
    return row_b, row_a, column, overs, aboves


def _diode_column(dios, devs, pins, ly) -> list:
    """The antenna diodes as row-B blocks of one column, in device order: a dantenna leaf
    (pins c, a) or a dpantenna leaf (a, c) each, except a series chain of dpantennas whose
    inner nodes touch no other device and no pin: one string leaf (a: the first anode, c: the
    last cathode)."""
    if not dios:
        return []
    from collections import Counter
    from ixla.layout import diode
    for d in dios:
        if d.model not in ("dantenna", "dpantenna"):
            raise ValueError(f"D{d.name}: no leaf for diode model {d.model}")
    use = Counter(n for d in devs for n in d.nodes)
    dp = [d for d in dios if d.model == "dpantenna"]
    nxt = {}
    for x in dp:
        for y in dp:
            k = x.nodes[1]
            if x is not y and y.nodes[0] == k and use[k] == 2 and k not in pins:
                nxt[x.name] = y
    inner = {y.name for y in nxt.values()}
    blocks, col = [], object()
    for d in dios:
        if d.name in inner:
            continue
        w, l = _u(d.params["w"]), _u(d.params["l"])
        chain = [d]
        while chain[-1].name in nxt:
            chain.append(nxt[chain[-1].name])
        if any(_u(c.params["w"]) != w or _u(c.params["l"]) != l for c in chain):
            raise ValueError(f"diode string D{d.name}: its diodes differ in size")
        if d.model == "dantenna":
            cell = diode.dantenna(w, l, layout=ly)
        elif len(chain) == 1:
            cell = diode.dpantenna(w, l, layout=ly)
        else:
            cell = diode.dpantenna_string(len(chain), w, l, layout=ly)
        blk = Block(cell, {"a": d.nodes[0], "c": chain[-1].nodes[1]})
        blk.column, blk.width = col, w
        blocks.append(blk)
    return blocks


def _place_column(col: list, x: float, y_top: float = 0.0, slot_span=None,
                  measure: bool = False) -> float:
    """Stack the column's leaves from y_top down (junctions' left ends aligned) with its left
    edge at x; give every leaf the column's net slots, spread over the junctions less
    DIO_SLOT_END at each end, or over `slot_span` (x1, x2) within that.  Returns its right
    edge (measure=True: its height, nothing placed)."""
    d = tech.DBU
    left = max(-b.cell.bbox().left * d for b in col)
    x0 = snap(x + left)
    y, prev = y_top, None
    for blk in col:
        b = blk.cell.bbox()
        wells = prev is not None and all(_has_nwell(c) for c in (prev, blk.cell))
        y = snap(y - (0.0 if prev is None else tech.rule("NW_b1") if wells else DIO_GAP))
        if not measure:
            blk.trans = db.Trans(um(x0), um(y) - b.top)
        y, prev = snap(y - b.height() * d), blk.cell
    if measure:
        return snap(y_top - y)
    nets = []
    for blk in col:
        nets += [n for n in blk.conns.values() if n not in nets]
    w = min(blk.width for blk in col)
    s1, s2 = x0 + DIO_SLOT_END, x0 + w - DIO_SLOT_END
    if slot_span is not None:
        s1, s2 = max(s1, slot_span[0]), min(s2, slot_span[1])
    pitch = (s2 - s1) / len(nets)
    sw = snap(min(1.5, pitch - V_SPACE - 0.2))
    if sw < V_MIN:
        raise RuntimeError(f"diode column: {len(nets)} nets do not fit across {s2 - s1:g} µm")
    slots = {n: (snap(s1 + (i + 0.5) * pitch - sw / 2),
                 snap(s1 + (i + 0.5) * pitch + sw / 2)) for i, n in enumerate(nets)}
    for blk in col:
        blk.slots = slots
    return max(blk.bbox()[2] for blk in col)


def _has_nwell(cell) -> bool:
    li = cell.layout().find_layer(*tech.layer("NWell"))
    return li is not None and not cell.bbox_per_layer(li).empty()


def _on_right(blk: Block, x1: float, x2: float) -> bool:
    """Whether the span x1..x2 (a placed block's bus) lies in the right half of the block."""
    bx1, _, bx2, _ = blk.bbox()
    return (x1 + x2) / 2 > (bx1 + bx2) / 2


def _bus_ext(blk: Block) -> tuple[float, float]:
    """(left, right) room a placed array block needs outside its bbox for its widened buses."""
    left = right = 0.0
    for (name, pin), ext in STACKED_BUS.items():
        if getattr(blk, "name", None) == name and ext:
            _, (x1, _, x2, _) = blk.pin(pin)
            if _on_right(blk, x1, x2):
                right = max(right, ext)
            else:
                left = max(left, ext)
    return left, right


class Drop:
    """A vertical Metal3 line from a pin's access point to its net's track."""

    def __init__(self, net, x1, x2, y, metal="Metal3"):
        self.net, self.x1, self.x2, self.y = net, snap(x1), snap(x2), snap(y)
        self.metal = metal


def _access(top, blk: Block, name: str, drops: list):
    """Bring pin `name` of `blk` up to Metal3 and record where its drop starts."""
    net = blk.conns.get(name)
    if net is None:
        return
    metal, (x1, y1, x2, y2) = blk.pin(name)
    cx = (x1 + x2) / 2
    if isinstance(blk.cell, db.Cell) and blk.cell.name.startswith("hbt_array"):
        if metal == "Metal3":                   # E: the whole emitter bus width
            drops.append(Drop(net, x1, x2, y2))
            return
        key = (getattr(blk, "name", None), name)
        if key in STACKED_BUS:
            # the stacked bus, widened outwards (away from the array) by STACKED_BUS[key]
            ext = STACKED_BUS[key]
            if _on_right(blk, x1, x2):
                x2 = x2 + ext
            else:
                x1 = x1 - ext
            route.box(top, "Metal2", x1, y1, x2, y2)
            route.via_stack(top, "Metal2", "Metal4", x1, y1, x2, y2)
            if key in PIN_ON_BUS.values():
                pin_net = [k for k, v in PIN_ON_BUS.items() if v == key][0]
                ym = (y1 + y2) / 2
                route.pin(top, "Metal4", x1, snap(ym - 2.0), x2, snap(ym + 2.0), pin_net)
            drops.append(Drop(net, x1, x2, y2 - 1.0))
            return
        yb = y2 - 1.0                           # C/B buses: land at their top end
        w = min(x2 - x1, 2.0)
        route.via_stack(top, metal, "Metal3", cx - w / 2, yb, cx + w / 2, y2)
        drops.append(Drop(net, cx - w / 2, cx + w / 2, yb))
        return
    if blk.cell.name.startswith(("rppd", "rsil", "rhigh")):
        st = route.via_stack(top, metal, "Metal3", x1, y1, x2, y2)
        if name == "b":
            w = max(V_MIN, min(x2 - x1, 1.0))
            drops.append(Drop(net, cx - w / 2, cx + w / 2, y1))
        else:                                   # a: escape along the block's left side
            bx = blk.bbox()[0]
            ex1, ex2 = bx - 1.6, bx - 1.0
            route.box(top, "Metal3", ex1, st[1], st[2], st[3])
            drops.append(Drop(net, ex1, ex2, st[1]))
        return
    if blk.cell.name.startswith("nmos_mirror"):
        if name in ("iref", "iout"):
            w = max(V_MIN, x2 - x1) if x2 - x1 < 0.6 else 0.6
            route.via_stack(top, metal, "Metal3", cx - w / 2, y1, cx + w / 2, y2)
            drops.append(Drop(net, cx - w / 2, cx + w / 2, y1))
        elif name in ("sref", "sout"):
            xa, xb = (x1, x1 + 0.4) if name == "sref" else (x2 - 0.4, x2)
            route.via_stack(top, metal, "Metal3", xa, y1, xb, y2)
            drops.append(Drop(net, xa, xb, y1))
        else:                                   # vss: a Metal1 stub out of the left end
            route.box(top, "Metal1", x1 - 1.5, y1, x1, y2)
            route.via_stack(top, "Metal1", "Metal3", x1 - 1.5, y1, x1 - 1.0, y2)
            drops.append(Drop(net, x1 - 1.5, x1 - 1.0, y1))
        return
    if blk.cell.name.startswith("cmim"):
        drops.append(Drop(net, x1, x2, y1, "Metal5"))   # down from the Metal5 of the tab
        return
    if blk.cell.name.startswith("esd_"):
        # a diode stripe (Metal1 along the junction): up to Metal3 at its net's slot
        sx1, sx2 = blk.slots[net]
        route.via_stack(top, metal, "Metal3", sx1, y1, sx2, y2)
        drops.append(Drop(net, sx1, sx2, y1))
        return
    raise RuntimeError(f"no access rule for {blk.cell.name}.{name}")


def _check_drops(drops):
    """Drops of different nets must keep V_SPACE apart where their y spans overlap."""
    for i, a in enumerate(drops):
        for b in drops[i + 1:]:
            if a.net == b.net or a.metal != b.metal:
                continue
            if a.x1 - V_SPACE < b.x2 and b.x1 - V_SPACE < a.x2 and \
                    min(a.y, a.y_t) < max(b.y, b.y_t) and min(b.y, b.y_t) < max(a.y, a.y_t):
                raise RuntimeError(f"drops {a.net} [{a.x1}, {a.x2}] and {b.net} [{b.x1}, {b.x2}] collide")


class NoRoomOverRowB(RuntimeError):
    """Row B is too narrow right of the input's drops for a CAP_OVER_B capacitor's plate."""


class NoRoomAbove(RuntimeError):
    """Row A's band has no free pocket above a host capacitor for a CAP_ABOVE capacitor and
    its series resistor."""


def lna_layout(n: int = 8, ic: float = 6e-3, layout=None, block: str = "lna", **kw):
    """Build <block>_n<n> (circuit parameters as ixla.blocks.lna.netlist.LnaParams; `block` names
    the chip, lna_n<n> by default) and return the cell.  Its bounding box starts at (0, 0).
    A CAP_OVER_B capacitor lies over row B where row B has room for it (the design's N), else
    in row A with the other capacitors (a smaller N of the same design); a CAP_ABOVE capacitor
    lies above its host in row A's band where the pocket there has room, else in row A with its
    resistor in row B.  The build is repeated in a fresh layout without the placement that
    found no room, so a layout passed in gets no second try."""
    if layout is not None:
        return _lna_layout(n, ic, layout, block, CAP_OVER_B, CAP_ABOVE, **kw)
    over_b, above = CAP_OVER_B, CAP_ABOVE
    while True:
        try:
            return _lna_layout(n, ic, new_layout(), block, over_b, above, **kw)
        except NoRoomOverRowB:
            if not over_b:
                raise
            over_b = ()
        except NoRoomAbove:
            if not above:
                raise
            above = ()


def _lna_layout(n, ic, ly, block, over_b, above=CAP_ABOVE, **kw):
    p = nl.LnaParams(n=n, ic=ic, **kw)
    name = nl.cell_name(n, block)
    top = ly.create_cell(name)
    row_b, row_a, column, overs, aboves = _blocks(p, ly, over_b, above)
    feeds = [o.feed for o in overs if o.feed is not None]

    x = 2.0
    placed = set()
    for blk in row_b:
        if blk.column is not None:
            if id(blk.column) not in placed:
                placed.add(id(blk.column))
                x = _place_column([b for b in row_b if b.column is blk.column], x) + GAP
            continue
        blk.place(x, 0.0, "top")
        left, right = _bus_ext(blk)
        if left:
            blk.place(x + left, 0.0, "top")
        x = blk.bbox()[2] + right + GAP

    def track_nets(blk):
        if blk in feeds:                        # only its far end lands on a track
            return [blk.conns[blk.track_pin]]
        return list(blk.conns.values())

    nets = [t for t in TRACK_ORDER]
    for blk in row_b + row_a + column + feeds:
        for net in track_nets(blk):
            if net not in nets:
                nets.append(net)
    used = {net for blk in row_b + row_a + column + feeds for net in track_nets(blk)}
    for o in overs:
        used.add(o.dev.nodes[1])
        if o.feed is None:
            used.add(o.dev.nodes[0])
    tracks, y = {}, 2.0
    for net in nets:
        if net in used:
            w = TRACK_W.get(net, 1.0)
            tracks[net] = (snap(y), snap(y + w))
            y += w + TRACK_SPACE
    y_a = snap(y + 2.0)
    x = 2.0
    for blk in row_a:
        blk.place(x, y_a, "bottom")
        x = blk.bbox()[2] + CAP_GAP

    for blk in row_b + row_a:
        top.insert(db.CellInstArray(blk.cell.cell_index(), blk.trans))

    drops = []

    def access(blks):
        for blk in blks:
            for pname in blk.pins:
                k = len(drops)
                _access(top, blk, pname, drops)
                for dr in drops[k:]:
                    dr.src = (getattr(blk, "name", blk.cell.name), pname)
        for dr in drops:
            t0, t1 = tracks[dr.net]
            dr.y_t = t1 if dr.y < t0 else t0

    access(row_b + row_a)
    x_hi = max(blk.bbox()[2] for blk in row_b + row_a)
    if column:
        _place_column_in_band(column, drops, tracks, row_a, y_a, 2.0, x_hi,
                              quiet={substrate_net(p), "VCC"})
        for blk in column:
            top.insert(db.CellInstArray(blk.cell.cell_index(), blk.trans))
        access(column)
    q_in = next(blk.conns["B"] for blk in row_b if getattr(blk, "name", None) == "Q1")
    for o in overs:
        _place_over(top, o, row_b, row_a, tracks, drops, y_a, q_in)
        for dr in drops:
            t0, t1 = tracks[dr.net]
            dr.y_t = t1 if dr.y < t0 else t0
    for a in aboves:
        _place_above(top, a, row_a, feeds)
    _check_drops(drops)

    span = {}
    for dr in drops:
        t0, t1 = tracks[dr.net]
        ya, yb = (dr.y, t1) if dr.y < t0 else (t0, dr.y)
        route.box(top, dr.metal, dr.x1, ya, dr.x2, yb)
        route.via_array(top, "Via3" if dr.metal == "Metal3" else "Via4", dr.x1, t0, dr.x2, t1)
        lo, hi = span.get(dr.net, (dr.x1, dr.x2))
        span[dr.net] = (min(lo, dr.x1), max(hi, dr.x2))
    for net, (t0, t1) in tracks.items():
        lo, hi = span[net]
        route.box(top, "Metal4", lo, t0, hi, t1)
        if net in nl.pins(p) and net not in PIN_ON_BUS:
            at = [dr for dr in drops if dr.net == net and dr.src == PIN_AT.get(net)]
            if at:                              # the pin right above that drop
                cx = (at[0].x1 + at[0].x2) / 2
                px = snap(min(max(lo, cx - 2.0), hi - 4.0))
                route.pin(top, "Metal4", px, t0, min(hi, px + 4.0), t1, net)
            else:
                route.pin(top, "Metal4", lo, t0, min(hi, lo + 4.0), t1, net)
    _substrate_tie(top, row_b)
    _strip_child_labels(top)
    b = top.bbox()
    top.transform(db.Trans(-b.left, -b.bottom))
    return top


def _place_column_in_band(col, drops, tracks, row_a, y_a, x_lo, x_hi, quiet):
    """Put the diode column in row A's band (its bottom at y_a), where the drops of its nets
    can come down to their tracks: over no row-B drop that rises past the lowest of those
    tracks (Q1's emitter drop, on the first track, is below them all) and clear of row A's
    Metal3 tabs.  Of the x spans that hold the net slots, the first one under capacitors whose
    lower plate (Metal5, the nearer one) is a net of `quiet` (the substrate's, the supply) is
    taken, else the first: no signal plate over the diodes' lines."""
    nets = []
    for blk in col:
        nets += [n for n in blk.conns.values() if n not in nets]
    w = min(blk.width for blk in col)
    obst = []
    for dr in drops:
        if dr.metal != "Metal3":
            continue
        y_hi = max(dr.y, dr.y_t)
        if any(dr.net != n and y_hi > tracks[n][0] - V_SPACE for n in nets):
            obst.append((dr.x1 - V_SPACE, dr.x2 + V_SPACE))
    for blk in row_a:
        for pname in blk.pins:
            m, (x1, _, x2, _) = blk.pin(pname)
            if m == "Metal3":
                obst.append((x1 - V_SPACE, x2 + V_SPACE))
    obst.sort()
    gaps, x = [], x_lo
    for a, b in obst:
        if a > x:
            gaps.append((x, a))
        x = max(x, b)
    if x < x_hi:
        gaps.append((x, x_hi))
    need = len(nets) * (V_MIN + V_SPACE + 0.2)
    d = tech.DBU
    left = max(-b.cell.bbox().left * d for b in col)
    right = max(b.cell.bbox().right * d for b in col)
    cands = []
    for a, b in gaps:
        if b - a < need - 1e-9:
            continue
        x0 = snap(a - DIO_SLOT_END)             # the junctions' left ends
        if x0 - left < x_lo - 1e-9 or x0 + right > x_hi + 1e-9:
            continue
        s_hi = min(b, x0 + w - DIO_SLOT_END)
        cx1, cx2 = x0 - left, x0 + right
        plates = [blk.conns["bot"] for blk in row_a if "bot" in blk.conns
                  and blk.bbox()[0] < cx2 and cx1 < blk.bbox()[2]]
        cands.append((all(n in quiet for n in plates), x0 - left, (snap(a), snap(s_hi))))
    if not cands:
        raise RuntimeError("diode column: no span in row A's band where its nets reach their tracks")
    best = next((c for c in cands if c[0]), cands[0])
    height = _place_column(col, best[1], 0.0, best[2], measure=True)
    _place_column(col, best[1], snap(y_a + height), best[2])


def _place_over(top, o, row_b, row_a, tracks, drops, y_a, q_in):
    """Lay capacitor `o` (an OverCap) over the right end of row B: its Metal5 lower plate's top
    edge on the top of its net's track (Via4s there), clear of the input net's lines (its
    drops end left of the plate); its upper plate on a TopMetal1 line up to the series
    resistor placed right of row A (TopVia1 onto a Metal5 island on that resistor's pin,
    its other pin on a Metal5 drop to its track), or onto a Metal5 island over the upper
    plate's own track."""
    ly, d = top.layout(), tech.DBU
    m5 = o.cell.bbox_per_layer(ly.layer(*tech.layer("Metal5")))
    bot_n, top_n = o.dev.nodes[1], o.dev.nodes[0]
    t0, t1 = tracks[bot_n]
    x_r = max(blk.bbox()[2] for blk in row_b)
    x_in = max((dr.x2 for dr in drops if dr.net == q_in), default=0.0) + 3 * V_SPACE
    pw = m5.width() * d
    px1 = snap(max(x_r - pw, x_in))
    o.trans = db.Trans(um(px1) - m5.left, um(t1) - m5.top)
    top.insert(db.CellInstArray(o.cell.cell_index(), o.trans))
    pb = m5.transformed(o.trans)
    px1, py1, px2, py2 = pb.left * d, pb.bottom * d, pb.right * d, pb.top * d
    mim = o.cell.bbox_per_layer(ly.layer(*tech.layer("MIM"))).transformed(o.trans)
    mx1, my1, mx2, my2 = mim.left * d, mim.bottom * d, mim.right * d, mim.top * d
    e = rules()["Mim_c"]
    # the lower plate onto its track: Via4s along the plate's top edge, in pieces between the
    # Metal5 drops of row A's capacitors that land on the same track (their own Via4s)
    cuts = sorted((dr.x1 - 2 * V_SPACE, dr.x2 + 2 * V_SPACE) for dr in drops
                  if dr.net == bot_n and dr.metal == "Metal5" and dr.x1 < px2 and px1 < dr.x2)
    x, pieces = px1 + e, []
    for a, b in cuts + [(px2 - e, px2 - e)]:
        if a - x >= 1.0:
            pieces.append((x, a))
        x = max(x, b)
    for a, b in pieces:
        drops.append(Drop(bot_n, a, b, t0 - 1.0, "Metal5"))
        drops[-1].src = (o.dev.name, "bot")
    enc = rules()["TV1_d"]
    if o.feed is not None:
        f = o.feed
        f.place(max(blk.bbox()[2] for blk in row_a) + CAP_GAP, y_a, "bottom")
        top.insert(db.CellInstArray(f.cell.cell_index(), f.trans))
        m, (x1, y1, x2, y2) = f.pin(f.track_pin)
        st = route.via_stack(top, m, "Metal5", x1, y1, x2, y2)
        drops.append(Drop(f.conns[f.track_pin], st[0], st[2], st[1], "Metal5"))
        drops[-1].src = (f.cell.name, f.track_pin)
        m, (x1, y1, x2, y2) = f.pin(f.cap_pin)
        st = route.via_stack(top, m, "Metal5", x1, y1, x2, y2)
        isl = route.box(top, "Metal5", st[0], st[1], st[2], st[3] + OVER_ISLAND)
        if not (mx1 + 1.0 <= isl[0] and isl[2] <= mx2 - 1.0):
            raise NoRoomOverRowB(f"{o.dev.name}: the series resistor R{f.cell.name} is not over the "
                               "capacitor's span")
        route.via_array(top, "TopVia1", *isl, enc=enc)
        route.box(top, "TopMetal1", isl[0], my2 - 2.0, isl[2], isl[3])
        return
    # no series resistor: the upper plate straight onto its own track
    u0, u1 = tracks[top_n]
    rx2 = snap(mx2 - 1.0)
    rx1 = snap(rx2 - max(OVER_TM1_W, route.min_width("TopMetal1")))
    drops.append(Drop(top_n, rx1, rx2, u1 + 1.0, "Metal5"))
    drops[-1].src = (o.dev.name, "top")
    route.via_array(top, "TopVia1", rx1, u0, rx2, u1 + 1.0, enc=enc)
    route.box(top, "TopMetal1", rx1, my2 - 2.0, rx2, u1 + 1.0)


def _place_above(top, a, row_a, others):
    """Lay capacitor `a` (an AboveCap) and its series resistor in row A's band above a host:
    a row-A capacitor whose lower plate is the capacitor's lower-plate net and whose left
    neighbour's lower plate is the resistor's far net.  The pocket runs from the neighbour's
    plate to the next block on the right (or the cell's right edge) and from the host's plate
    up to row A's top or the neighbour's, the lower; it must hold no shape yet.  The resistor lies along the pocket's top
    (far end left, on a Metal5 strap into the neighbour's plate); the capacitor sits under
    the resistor's near end, ABOVE_GAP over the host, its lower plate joined to the host's on
    Metal5; its upper plate rises on TopMetal1 to a Metal5 island (TopVia1) on that end."""
    ly, d = top.layout(), tech.DBU
    bot_n = a.dev.nodes[1]
    caps = sorted((b for b in row_a if b.cell.name.startswith("cmim")), key=lambda b: b.bbox()[0])
    m5 = a.cell.bbox_per_layer(ly.layer(*tech.layer("Metal5")))
    mim = a.cell.bbox_per_layer(ly.layer(*tech.layer("MIM")))
    e_l, e_r = (mim.left - m5.left) * d, (m5.right - mim.right) * d        # Metal5 past the MIM
    e_b, e_t = (mim.bottom - m5.bottom) * d, (m5.top - mim.top) * d
    mw, mh = mim.width() * d, mim.height() * d
    y_top = max(b.bbox()[3] for b in row_a)
    x_hi = top.bbox().right * d
    tm1_w = max(OVER_TM1_W, route.min_width("TopMetal1"))
    why = "no host capacitor"
    for i, h in enumerate(caps):
        if h.conns.get("bot") != bot_n or i == 0 or caps[i - 1].conns.get("bot") != a.far:
            continue
        nb = caps[i - 1]
        hx1, _, hx2, y1 = h.bbox()
        x1, ny2 = nb.bbox()[2], nb.bbox()[3]
        y2 = min(y_top, ny2)                    # the strap must reach the neighbour's plate
        x2 = min([b.bbox()[0] - CAP_GAP for b in row_a + others
                  if b is not h and b.bbox()[0] >= hx2 - 1e-9 and b.bbox()[3] > y1], default=x_hi)
        pocket = db.Box(um(x1) + 10, um(y1) + 10, um(x2) - 10, um(y2) - 10)
        if pocket.empty() or any(not top.begin_shapes_rec_overlapping(li, pocket).at_end()
                                 for li in ly.layer_indexes()):
            why = f"the pocket above {h.cell.name} is not free"
            continue
        r = a.res
        r.place(snap(x1 + ABOVE_SPACE), y2, "top")
        rx1, ry1, rx2, ry2 = r.bbox()
        if rx2 > x2 + 1e-9:
            why = f"R{r.cell.name} is longer than the pocket above {h.cell.name}"
            continue
        m, (fx1, fy1, fx2, fy2) = r.pin(a.far_pin)
        m, (cx1, cy1, cx2, cy2) = r.pin(a.cap_pin)
        if fy2 > ny2 - 1e-9:
            why = f"the pocket above {h.cell.name} is higher than its neighbour's plate"
            continue
        # the capacitor: its MIM's right edge 1 µm right of the near end (the TopMetal1 line then
        # lies inside it), within the pocket; its lower plate ABOVE_GAP over the host's
        mx2 = snap(min(cx2 + 1.0, x2 - e_r))
        mx1 = snap(mx2 - mw)
        my1 = snap(y1 + ABOVE_GAP + e_b)
        my2 = snap(my1 + mh)
        jx1, jx2 = max(mx1 - e_l, hx1), min(mx2 + e_r, hx2)
        if mx1 - e_l < x1 + ABOVE_SIDE - 1e-9 or jx2 - jx1 < 2.0                 or my2 + e_t > ry1 - ABOVE_SPACE + 1e-9:
            why = f"{a.dev.name} does not fit in the pocket above {h.cell.name}"
            continue
        top.insert(db.CellInstArray(r.cell.cell_index(), r.trans))
        a.trans = db.Trans(um(mx1) - mim.left, um(my1) - mim.bottom)
        top.insert(db.CellInstArray(a.cell.cell_index(), a.trans))
        # the lower plates joined across ABOVE_GAP
        route.box(top, "Metal5", jx1, y1 - 0.5, jx2, my1 - e_b + 0.5)
        # the far end on a Metal5 strap into the neighbour's plate
        st = route.via_stack(top, m, "Metal5", fx1, fy1, fx2, fy2)
        route.box(top, "Metal5", x1 - 0.5, st[1], st[2], st[3])
        # the near end: a Metal5 island under the TopMetal1 line down into the upper plate
        st = route.via_stack(top, m, "Metal5", cx1, cy1, cx2, cy2)
        tx2 = snap(min(st[2], mx2 - 1.0))
        tx1 = snap(tx2 - tm1_w)
        if tx1 < mx1 + 1.0:
            raise NoRoomAbove(f"{a.dev.name}: narrower than its TopMetal1 line")
        isl = route.box(top, "Metal5", min(tx1, st[0]), st[1], max(tx2, st[2]), st[3])
        route.via_array(top, "TopVia1", tx1, isl[1], tx2, isl[3], enc=rules()["TV1_d"])
        route.box(top, "TopMetal1", tx1, my2 - 2.0, tx2, isl[3])
        return
    raise NoRoomAbove(f"{a.dev.name}: {why}")


def _substrate_tie(top, row_b):
    """A p-tap strip under the whole of row B, tied on Metal1 to the mirror's tap (the
    substrate's net: GND, or GNDB with split grounds) and to each HBT array's ring mesh, so the
    substrate is held at that net by metal everywhere."""
    y_low = min(blk.bbox()[1] for blk in row_b)
    x_lo = min(blk.bbox()[0] for blk in row_b)
    x_hi = max(blk.bbox()[2] for blk in row_b)
    s1 = snap(y_low - 1.5)
    s0 = snap(s1 - 0.6)
    route.ptap_strip(top, x_lo, s0, x_hi, s1)
    ly = top.layout()
    m1 = ly.layer(*tech.layer("Metal1"))
    for blk in row_b:
        name = blk.cell.name
        if name.startswith("hbt_array"):
            mesh = blk.cell.bbox_per_layer(m1).transformed(blk.trans)
            cx = mesh.center().x * tech.DBU
            route.box(top, "Metal1", cx - 1.0, s1, cx + 1.0, mesh.bottom * tech.DBU + 0.3)
        elif name.startswith("nmos_mirror"):
            _, (x1, y1, x2, y2) = blk.pin("vss")
            route.box(top, "Metal1", x1, s1, x1 + 1.0, y1 + 0.1)


def _strip_child_labels(top):
    """Remove the leaves' own pin labels and pin shapes inside the LNA: the LVS deck would
    promote them to extra top-level ports.  Only the LNA's pins stay.  The kit's own
    device cells keep theirs: the DRC deck recognises an npn13G2 by its Metal2 pin "E"."""
    ly = top.layout()
    purposes = [(tech.layer(m, "text"), tech.layer(m, "pin")) for m in route.METALS]
    for ci in top.called_cells():
        c = ly.cell(ci)
        if c.is_proxy() or c.is_library_cell() or c.is_pcell_variant():
            continue
        for pair in purposes:
            for ln, dt in pair:
                li = ly.find_layer(ln, dt)
                if li is not None:
                    c.shapes(li).clear()


def substrate_net(p) -> str:
    """The pin the layout ties the substrate to through its p-taps: GNDB with split grounds,
    else GND."""
    return "GNDB" if p.split_gnd else "GND"


def layout_cdl(n: int = 8, ic: float = 6e-3, **kw) -> str:
    """The LNA's CDL as LVS compares it with this layout: ixla.blocks.lna.netlist's CDL, with any
    global substrate terminal (sub!) on the cell's substrate pin (GND, or GNDB with split
    grounds: the layout ties the substrate to it through p-taps)."""
    p = nl.LnaParams(n=n, ic=ic, **{k: v for k, v in kw.items() if k != "block"})
    return nl.lna_cdl(n, ic, **kw).replace(" sub! ", f" {substrate_net(p)} ")


def area_um2(cell) -> float:
    b = cell.bbox()
    return b.width() * b.height() * tech.DBU ** 2


def design_kw(n: int | None = None, chip=None) -> tuple[int, float, dict]:
    """(n, ic, other LnaParams) of the chosen design (ixla/blocks/lna/design.yaml, or the design of
    `chip`, an ixla.blocks.lna.chip.Chip: then kw also names its block); `n` overrides its N
    (other N: the same values, as ixla.blocks.lna.benches.write_cell does)."""
    if chip is None:
        from ixla.blocks.lna.benches import design
        p = dict(design()["params"])
    else:
        p = dict(chip.design["params"])
        if chip.block != "lna":
            p["block"] = chip.block
    dn, ic = p.pop("n"), p.pop("ic")
    return (dn if n is None else n), ic, p


def main(argv=None) -> int:
    """python -m ixla.blocks.lna.layout [--block B] [N] OUTDIR: lna_n<N> of the chosen design (N
    defaults to its), or <B>_n<N> of the chip B's design."""
    a = list(sys.argv[1:] if argv is None else argv)
    chip = None
    if len(a) >= 2 and a[0] == "--block":
        from ixla.blocks.lna import chip as chip_mod
        chip = chip_mod.load(a[1])
        a = a[2:]
    if len(a) not in (1, 2):
        print("usage: python -m ixla.blocks.lna.layout [--block B] [N] OUTDIR", file=sys.stderr)
        return 2
    from ixla.blocks.array.layout import check_n
    n, ic, kw = design_kw(check_n(a[0]) if len(a) == 2 else None, chip)
    cell = lna_layout(n, ic, **kw)          # built (and validated) before anything is written
    out = Path(a[-1])
    out.mkdir(parents=True, exist_ok=True)
    cell.write(str(out / f"{cell.name}.gds"))
    (out / f"{cell.name}_layout.cdl").write_text(layout_cdl(n, ic, **kw))
    b = cell.bbox()
    print(f"{cell.name}: {b.width() / 1000:.2f} x {b.height() / 1000:.2f} um = "
          f"{area_um2(cell) * 1e-6:.4f} mm2")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.lna.layout", main))
