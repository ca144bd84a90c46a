"""Digital leaf cells of the flash ADC, drawn by Ixla from kit sg13_lv_nmos / sg13_lv_pmos PCells
(no kit standard cell is used or copied): inverter, NAND2, NOR2, inverting 3-input majority
(bubble correction), XOR2, a static transmission-gate D flip-flop and a clock buffer (inverter
chain).  docs/adc_ladder_encoder.md describes them.

Every cell is a list of transistors (`Fet`) turned into a layout by one small compiler,
`compile_cell`, on a common row template so that cells abut into rows:

    y = 0 .. 0.5      VSS rail (Metal1 over a p-tap strip)           pin vss
    nmos row          devices' Activ bottoms aligned, sources to VSS in Metal1
    channel           one Metal2 track per net (left-edge packing), gate poly contacts
    pmos row          in one NWell across the cell, sources to VDD in Metal1
    top               VDD rail (Metal1 over an n-tap strip)          pin vdd

One column per transistor pair sharing a gate (or one transistor).  Source/drain strips reach
the tracks by Metal3 verticals (nmos upwards, pmos downwards), adjacent strips of the same net
in one row are joined by a Metal1 jumper; gates reach their track by the poly line itself.
Each signal pin is a Metal3 lane right of the columns running from its track down to the cell's
bottom edge (y = 0), where the block router (ixla.blocks.adc.encoder) picks it up.

Pins of every cell: its signal pins (Metal3), vdd and vss (Metal1 rails).
"""
from __future__ import annotations

import itertools
import random
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ixla import BUILD
from ixla.layout import route
from ixla.layout.leafkit import fmt_len, new_layout, pcell, rules, snap, um
from ixla.views import cdl as cdlv
from ixla.views.publish import publish

L_DEF = 0.13           # channel length of every logic device (um)


@dataclass(frozen=True)
class Fet:
    name: str          # instance name without the element letter
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    w: float
    l: float = L_DEF

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"

    @property
    def bulk(self) -> str:
        return "vss" if self.kind == "n" else "vdd"


@dataclass
class Spec:
    """A cell: its name, signal pins (inputs first), transistors and logic function."""
    name: str
    inputs: list
    outputs: list
    fets: list
    logic: object = None           # f(dict of input bits) -> dict of output bits (combinational)
    doc: str = ""

    @property
    def ports(self) -> list:
        return list(self.inputs) + list(self.outputs) + ["vdd", "vss"]


def _w(x: float) -> float:
    s = snap(x)
    if s < rules()["Act_a"] - 1e-9:
        raise ValueError(f"width {x:g} um below the kit minimum {rules()['Act_a']:g} um")
    return s


def _chk(name: str, v: float, lo: float = 0.15, hi: float = 4.0):
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not lo <= v <= hi:
        raise ValueError(f"{name} must be a width in {lo:g}..{hi:g} um, got {v!r}")
    return _w(v)


def _tag(*ws) -> str:
    return "_".join(f"{snap(w):g}" for w in ws).replace(".", "p")


# ---------------------------------------------------------------- the cells
def inv(wn: float = 0.5, wp: float = 1.0) -> Spec:
    """Inverter y = !a."""
    wn, wp = _chk("wn", wn), _chk("wp", wp)
    return Spec(f"adc_inv_n{_tag(wn)}_p{_tag(wp)}", ["a"], ["y"],
                [Fet("N1", "n", "y", "a", "vss", wn), Fet("P1", "p", "y", "a", "vdd", wp)],
                lambda i: {"y": 1 - i["a"]}, "inverter")


def nand2(wn: float = 1.0, wp: float = 1.0) -> Spec:
    """y = !(a & b): series nmos (a at the output), parallel pmos."""
    wn, wp = _chk("wn", wn), _chk("wp", wp)
    return Spec(f"adc_nand2_n{_tag(wn)}_p{_tag(wp)}", ["a", "b"], ["y"],
                [Fet("N1", "n", "y", "a", "x", wn), Fet("P1", "p", "y", "a", "vdd", wp),
                 Fet("N2", "n", "x", "b", "vss", wn), Fet("P2", "p", "y", "b", "vdd", wp)],
                lambda i: {"y": 1 - (i["a"] & i["b"])}, "2-input NAND")


def nor2(wn: float = 0.5, wp: float = 2.0) -> Spec:
    """y = !(a | b): parallel nmos, series pmos (a at the output)."""
    wn, wp = _chk("wn", wn), _chk("wp", wp)
    return Spec(f"adc_nor2_n{_tag(wn)}_p{_tag(wp)}", ["a", "b"], ["y"],
                [Fet("N1", "n", "y", "a", "vss", wn), Fet("P1", "p", "y", "a", "x", wp),
                 Fet("N2", "n", "y", "b", "vss", wn), Fet("P2", "p", "x", "b", "vdd", wp)],
                lambda i: {"y": 1 - (i["a"] | i["b"])}, "2-input NOR")


def maj3n(wn: float = 1.0, wp: float = 2.0) -> Spec:
    """Inverting majority (mirror circuit, 10 devices): yn = !(ab + c(a + b)).  The bubble
    correction of the thermometer code: yn_k = !MAJ(t_(k-1), t_k, t_(k+1))."""
    wn, wp = _chk("wn", wn), _chk("wp", wp)
    f = [Fet("N1", "n", "yn", "a", "x1", wn), Fet("P1", "p", "yn", "a", "y1", wp),
         Fet("N2", "n", "x1", "b", "vss", wn), Fet("P2", "p", "y1", "b", "vdd", wp),
         Fet("N3", "n", "yn", "c", "x2", wn), Fet("P3", "p", "yn", "c", "y2", wp),
         Fet("N4", "n", "x2", "a", "vss", wn), Fet("P4", "p", "y2", "a", "vdd", wp),
         Fet("N5", "n", "x2", "b", "vss", wn), Fet("P5", "p", "y2", "b", "vdd", wp)]
    return Spec(f"adc_maj3n_n{_tag(wn)}_p{_tag(wp)}", ["a", "b", "c"], ["yn"], f,
                lambda i: {"yn": 1 - int(i["a"] + i["b"] + i["c"] >= 2)}, "inverting 3-input majority")


def xor2(wn: float = 1.0, wp: float = 2.0, wn_inv: float = 0.5, wp_inv: float = 1.0) -> Spec:
    """y = a ^ b = !(a b + !a !b): two input inverters and an AOI22."""
    wn, wp, wni, wpi = (_chk("wn", wn), _chk("wp", wp), _chk("wn_inv", wn_inv),
                        _chk("wp_inv", wp_inv))
    f = [Fet("N1", "n", "an", "a", "vss", wni), Fet("P1", "p", "an", "a", "vdd", wpi),
         Fet("N2", "n", "y", "a", "x1", wn), Fet("P2", "p", "z", "a", "vdd", wp),
         Fet("N3", "n", "x1", "b", "vss", wn), Fet("P3", "p", "z", "b", "vdd", wp),
         Fet("N4", "n", "y", "an", "x2", wn), Fet("P4", "p", "y", "an", "z", wp),
         Fet("N5", "n", "x2", "bn", "vss", wn), Fet("P5", "p", "y", "bn", "z", wp),
         Fet("N6", "n", "bn", "b", "vss", wni), Fet("P6", "p", "bn", "b", "vdd", wpi)]
    return Spec(f"adc_xor2_n{_tag(wn)}_p{_tag(wp)}", ["a", "b"], ["y"], f,
                lambda i: {"y": i["a"] ^ i["b"]}, "2-input XOR")


def dff(wn: float = 0.5, wp: float = 1.0, wn_tg: float = 0.5, wp_tg: float = 1.0) -> Spec:
    """Positive-edge static master-slave flip-flop with transmission gates (20 devices):
    clock inverters ckn = !clk, ckp = !ckn; master transparent while clk = 0 (TG d->m1,
    m2 = !m1, feedback m3 = !m2 through a TG on while clk = 1); slave transparent while
    clk = 1 (TG m2->s1, q = !s1, feedback s3 = !q through a TG on while clk = 0)."""
    wn, wp, wnt, wpt = (_chk("wn", wn), _chk("wp", wp), _chk("wn_tg", wn_tg), _chk("wp_tg", wp_tg))
    f = [Fet("N1", "n", "ckn", "clk", "vss", wn), Fet("P1", "p", "ckn", "clk", "vdd", wp),
         Fet("N2", "n", "ckp", "ckn", "vss", wn), Fet("P2", "p", "ckp", "ckn", "vdd", wp),
         Fet("N3", "n", "d", "ckn", "m1", wnt), Fet("P3", "p", "d", "ckp", "m1", wpt),
         Fet("N4", "n", "m2", "m1", "vss", wn), Fet("P4", "p", "m2", "m1", "vdd", wp),
         Fet("N5", "n", "m3", "m2", "vss", wn), Fet("P5", "p", "m3", "m2", "vdd", wp),
         Fet("N6", "n", "m3", "ckp", "m1", wnt), Fet("P6", "p", "m3", "ckn", "m1", wpt),
         Fet("N7", "n", "m2", "ckp", "s1", wnt), Fet("P7", "p", "m2", "ckn", "s1", wpt),
         Fet("N8", "n", "q", "s1", "vss", wn), Fet("P8", "p", "q", "s1", "vdd", wp),
         Fet("N9", "n", "s3", "q", "vss", wn), Fet("P9", "p", "s3", "q", "vdd", wp),
         Fet("N10", "n", "s3", "ckn", "s1", wnt), Fet("P10", "p", "s3", "ckp", "s1", wpt)]
    return Spec(f"adc_dff_n{_tag(wn)}_p{_tag(wp)}", ["d", "clk"], ["q"], f, None,
                "positive-edge D flip-flop")


def clkbuf(stages: tuple = (1, 4), wn: float = 0.5, wp: float = 1.0) -> Spec:
    """Clock buffer: a chain of inverters, stage i made of stages[i] unit inverters (wn, wp)
    in parallel; y = a for an even number of stages (else !a)."""
    if (not isinstance(stages, (tuple, list)) or not stages
            or any(isinstance(m, bool) or not isinstance(m, int) or not 1 <= m <= 64 for m in stages)):
        raise ValueError(f"stages must be a non-empty list of integers 1..64, got {stages!r}")
    wn, wp = _chk("wn", wn), _chk("wp", wp)
    f, nin = [], "a"
    for i, m in enumerate(stages):
        nout = "y" if i == len(stages) - 1 else f"s{i + 1}"
        for j in range(m):
            f.append(Fet(f"N{i + 1}_{j + 1}", "n", nout, nin, "vss", wn))
            f.append(Fet(f"P{i + 1}_{j + 1}", "p", nout, nin, "vdd", wp))
        nin = nout
    inv_out = len(stages) % 2
    return Spec(f"adc_clkbuf_{'x'.join(map(str, stages))}_n{_tag(wn)}_p{_tag(wp)}", ["a"], ["y"], f,
                lambda i: {"y": i["a"] ^ inv_out}, "clock buffer")


def nandn(n: int = 3, wn: float = 1.0, wp: float = 1.0) -> Spec:
    """y = !(a0 & a1 & ... ): n series nmos (a0 at the output), n parallel pmos (n = 2..4)."""
    if isinstance(n, bool) or not isinstance(n, int) or not 2 <= n <= 4:
        raise ValueError(f"n must be an integer 2..4, got {n!r}")
    wn, wp = _chk("wn", wn), _chk("wp", wp)
    ins = [f"a{i}" for i in range(n)]
    f = []
    for i, a in enumerate(ins):
        d = "y" if i == 0 else f"x{i}"
        s = "vss" if i == n - 1 else f"x{i + 1}"
        f += [Fet(f"N{i + 1}", "n", d, a, s, wn), Fet(f"P{i + 1}", "p", "y", a, "vdd", wp)]
    return Spec(f"adc_nand{n}_n{_tag(wn)}_p{_tag(wp)}", ins, ["y"], f,
                lambda i: {"y": 1 - int(all(i[a] for a in ins))}, f"{n}-input NAND")


def bit6t(wn: float = 0.5, wp: float = 0.3, wa: float = 0.5) -> Spec:
    """Write-only static storage bit (six transistors, drawn by Ixla; no kit bitcell): two
    cross-coupled inverters q/qb (nmos wn, pmos wp) and two access nmos (wa) on the word line
    wl from the bit lines bl/blb.  While wl is high the strong bit-line drivers set q = bl;
    while wl is low the pair holds it.  q is the stored output (the offset-trim level); it is
    never read back through the bit lines.  The access devices must overpower the pmos:
    wa / wp >= 1 at the kit's mobility ratio (~3) leaves margin at every corner."""
    wn, wp, wa = _chk("wn", wn), _chk("wp", wp), _chk("wa", wa)
    f = [Fet("N1", "n", "q", "qb", "vss", wn), Fet("P1", "p", "q", "qb", "vdd", wp),
         Fet("N2", "n", "qb", "q", "vss", wn), Fet("P2", "p", "qb", "q", "vdd", wp),
         Fet("N3", "n", "bl", "wl", "q", wa), Fet("N4", "n", "blb", "wl", "qb", wa)]
    return Spec(f"adc_bit6t_n{_tag(wn)}_p{_tag(wp)}_a{_tag(wa)}", ["wl", "bl", "blb"], ["q"], f, None,
                "write-only storage bit")


CELLS = {"inv": inv, "nand2": nand2, "nor2": nor2, "maj3n": maj3n, "xor2": xor2, "dff": dff,
         "clkbuf": clkbuf, "nandn": nandn, "bit6t": bit6t}


# ---------------------------------------------------------------- netlists
def cdl_text(spec: Spec) -> str:
    """LVS netlist (kit element form: M d g s b model w= l= ng=1 m=1)."""
    devs = [(f"M{f.name}", [f.d, f.g, f.s, f.bulk], f.model,
             {"w": fmt_len(f.w), "l": fmt_len(f.l), "ng": 1, "m": 1}) for f in spec.fets]
    return cdlv.subckt(spec.name, spec.ports, devs)


def spice_text(spec: Spec) -> str:
    """Simulation netlist: the kit's MOS subckts (X...)."""
    lines = [f"* {spec.name}: {spec.doc}, written by ixla (kit sg13_lv_nmos/pmos, cornerMOSlv.lib)",
             f".subckt {spec.name} {' '.join(spec.ports)}"]
    for f in spec.fets:
        lines.append(f"X{f.name} {f.d} {f.g} {f.s} {f.bulk} {f.model} w={fmt_len(f.w)} l={fmt_len(f.l)} ng=1")
    lines.append(f".ends {spec.name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the row template
@dataclass(frozen=True)
class Template:
    """Vertical plan shared by every cell of a row (um): device widths up to wn_max / wp_max
    and up to n_tracks channel tracks."""
    wn_max: float = 1.0
    wp_max: float = 2.0
    n_tracks: int = 7

    RAIL = 0.5          # rail height
    TAP = (0.1, 0.4)    # tap strip inside the rail
    GAP_N = 0.45        # rail to nmos Activ
    TRACK = 0.5         # track pitch
    GAP_C = 0.42        # device Activ edge to the nearest track centre's pad edge region
    GAP_P = 0.55        # pmos Activ top to the n-tap strip (pmos pSD reaches 0.3 beyond)

    @property
    def y_n0(self):
        return snap(self.RAIL + self.GAP_N)

    @property
    def y_t0(self):            # centre of track 0
        return snap(self.y_n0 + self.wn_max + self.GAP_C + 0.16)

    def y_track(self, i):
        return snap(self.y_t0 + i * self.TRACK)

    @property
    def y_p0(self):
        return snap(self.y_track(self.n_tracks - 1) + 0.16 + self.GAP_C)

    @property
    def y_vdd(self):           # bottom of the VDD rail
        return snap(self.y_p0 + self.wp_max + self.GAP_P)

    @property
    def height(self):
        return snap(self.y_vdd + self.RAIL)


COL_X0 = 0.45          # left edge of the first column's Activ
COL_GAP = 0.45         # Activ to Activ between columns
DEV_W = 0.81           # x extent of an ng=1 kit MOS PCell's Activ
STRIP = (0.15, 0.66)   # centres of its two Metal1 strips
GATE_X = 0.405         # centre of its gate
LANE = 0.6             # pin lane pitch
VIA = 0.19


@dataclass
class Column:
    n: Fet | None
    p: Fet | None
    flip_n: bool = False   # False: drain on the left strip, source on the right
    flip_p: bool = False

    def nets(self, kind):
        f = self.n if kind == "n" else self.p
        if f is None:
            return (None, None)
        fl = self.flip_n if kind == "n" else self.flip_p
        return (f.s, f.d) if fl else (f.d, f.s)


def columns(spec: Spec) -> list[Column]:
    """Pair each nmos with the next unpaired pmos of the same gate net, in spec order."""
    ns = [f for f in spec.fets if f.kind == "n"]
    ps = [f for f in spec.fets if f.kind == "p"]
    used = set()
    cols = []
    for n in ns:
        mate = next((p for p in ps if p.g == n.g and p.name not in used), None)
        if mate is not None:
            used.add(mate.name)
        cols.append(Column(n, mate))
    cols += [Column(None, p) for p in ps if p.name not in used]
    return cols


RAILS = {"n": "vss", "p": "vdd"}


def _plan(cols: list[Column], pins_: list[str]):
    """Jumpers, terminals per net and the below/above constraints for one flip choice."""
    jumpers = []                     # (kind, column i) joins col i right strip to col i+1 left
    for i in range(len(cols) - 1):
        for kind in ("n", "p"):
            a = cols[i].nets(kind)[1]
            b = cols[i + 1].nets(kind)[0]
            if a is not None and a == b:
                jumpers.append((kind, i))
    joined = {(k, i, 1) for k, i in jumpers}          # right strip of col i reached by its jumper
    terms: dict[str, list] = {}
    for i, c in enumerate(cols):
        for kind in ("n", "p"):
            for side, net in enumerate(c.nets(kind)):
                if net is None or net == RAILS[kind]:
                    continue
                if net in ("vdd", "vss"):
                    raise ValueError(f"{kind}mos terminal on {net}: not supported by the compiler")
                if (kind, i, side) in joined:
                    continue
                terms.setdefault(net, []).append(("sd", kind, i, side))
        g = (c.n or c.p).g
        terms.setdefault(g, []).append(("g", "n" if c.n else "p", i, None))
    for p in pins_:
        terms.setdefault(p, []).append(("pin", None, None, None))
    # a net whose strips are all jumpered together and has no gate or pin: no track
    for net in [n for n, ts in terms.items() if len(ts) == 1 and ts[0][0] == "sd"]:
        del terms[net]
    cons = set()
    for i, c in enumerate(cols):
        for side in (0, 1):
            a, b = c.nets("n")[side], c.nets("p")[side]
            if (a and b and a != b and a != "vss" and b != "vdd"
                    and ("n", i, side) not in joined and ("p", i, side) not in joined):
                cons.add((a, b))
    return jumpers, terms, cons


def _order(terms, cons, xs, ntr_max=None):
    """Constrained left-edge track assignment: net -> track index, or None on a cycle."""
    iv = {n: (min(xs(t) for t in ts) - 0.145, max(xs(t) for t in ts) + 0.145) for n, ts in terms.items()}
    below = {n: {a for a, b in cons if b == n} for n in iv}
    left = sorted(iv, key=lambda n: (iv[n][0], n))
    track, t = {}, 0
    while left:
        placed, right_edge = [], -1e9
        for n in left:
            if below[n] - set(track):
                continue
            if iv[n][0] >= right_edge + 0.21 + 1e-9:
                placed.append(n)
                right_edge = iv[n][1]
        if not placed:
            return None
        for n in placed:
            track[n] = t
            left.remove(n)
        t += 1
    return track


def layout_plan(spec: Spec, seed: int = 0):
    """Columns with flips, jumpers, tracks and pin lanes for `spec` (fewest tracks found by a
    short exhaustive or random search over the source/drain flips).  Where no flip choice
    avoids a cycle of vertical constraints, paired columns without a rail terminal (pass
    gates, stacks) are split into an nmos and a pmos column, one at a time, until one does."""
    cols = columns(spec)
    splittable = [c for c in cols if c.n and c.p and (RAILS["n"] not in (c.n.d, c.n.s)
                                                       or RAILS["p"] not in (c.p.d, c.p.s))]
    while True:
        pl = _plan_cols(spec, cols, seed)
        if pl is not None:
            return pl
        if not splittable:
            raise ValueError(f"{spec.name}: no track order without a vertical-constraint cycle")
        c = splittable.pop(0)
        i = cols.index(c)
        cols[i:i + 1] = [Column(c.n, None), Column(None, c.p)]


def _plan_cols(spec: Spec, cols: list, seed: int):
    ncol = len(cols)
    xcol = [snap(COL_X0 + i * (DEV_W + COL_GAP)) for i in range(ncol)]
    x_lane0 = snap(xcol[-1] + DEV_W + 0.45)
    pins_ = list(spec.inputs) + list(spec.outputs)
    lane = {p: snap(x_lane0 + i * LANE) for i, p in enumerate(pins_)}

    def xf(t):
        if t[0] == "pinx":
            return t[1]
        k, kind, i, side = t
        if k == "g":
            return xcol[i] + GATE_X
        return xcol[i] + STRIP[side]

    def evaluate(flips):
        for c, (fn, fp) in zip(cols, flips):
            c.flip_n, c.flip_p = fn, fp
        jumpers, terms, cons = _plan(cols, pins_)
        for p in pins_:
            terms[p] = [t for t in terms[p] if t[0] != "pin"] + [("pinx", lane[p])]
        return _order(terms, cons, xf), jumpers, terms, cons

    rng = random.Random(seed)
    if ncol <= 5:
        cands = list(itertools.product(list(itertools.product((False, True), repeat=2)), repeat=ncol))
    else:
        cands = [[(False, False)] * ncol]
        cands += [[(rng.random() < 0.5, rng.random() < 0.5) for _ in range(ncol)] for _ in range(600)]
    best = None
    for fl in cands:
        tr, jumpers, terms, cons = evaluate(fl)
        if tr is None:
            continue
        key = (max(tr.values()) + 1, -len(jumpers))
        if best is None or key < best[0]:
            best = (key, list(fl))
    if best is None:
        return None
    tr, jumpers, terms, cons = evaluate(best[1])
    return dict(cols=cols, xcol=xcol, lane=lane, tracks=tr, jumpers=jumpers, terms=terms,
                ntracks=max(tr.values()) + 1, width=snap(x_lane0 + len(pins_) * LANE + 0.15))


def template_for(specs) -> Template:
    """The smallest common template for a set of cells."""
    wn = max(f.w for s in specs for f in s.fets if f.kind == "n")
    wp = max(f.w for s in specs for f in s.fets if f.kind == "p")
    nt = max(layout_plan(s)["ntracks"] for s in specs)
    return Template(wn_max=snap(wn), wp_max=snap(wp), n_tracks=nt)


def compile_cell(spec: Spec, tmpl: Template | None = None, layout=None):
    """Draw `spec` on row template `tmpl` (its own smallest template if None).  Returns the
    cell; its name is the spec's name plus the template's, so the same parameters always
    give the same geometry."""
    tmpl = tmpl or template_for([spec])
    ly = layout or new_layout()
    name = f"{spec.name}_h{tmpl.n_tracks}_{_tag(tmpl.wn_max)}_{_tag(tmpl.wp_max)}"
    if ly.has_cell(name):
        return ly.cell(name)
    pl = layout_plan(spec)
    if pl["ntracks"] > tmpl.n_tracks:
        raise ValueError(f"{spec.name} needs {pl['ntracks']} tracks, template has {tmpl.n_tracks}")
    for f in spec.fets:
        lim = tmpl.wn_max if f.kind == "n" else tmpl.wp_max
        if f.w > lim + 1e-9:
            raise ValueError(f"{spec.name}: {f.name} w={f.w:g} exceeds the template's {lim:g} um")
    top = ly.create_cell(name)
    r = rules()
    W = pl["width"]
    H = tmpl.height
    cols, xcol, tracks = pl["cols"], pl["xcol"], pl["tracks"]
    yn0, yp0 = tmpl.y_n0, tmpl.y_p0
    ytr = {n: tmpl.y_track(t) for n, t in tracks.items()}

    # rails, taps, well
    route.box(top, "Metal1", 0, 0, W, tmpl.RAIL)
    route.pin(top, "Metal1", 0, 0, W, tmpl.RAIL, "vss")
    _tap(top, "p", 0.3, tmpl.TAP[0], W - 0.3, tmpl.TAP[1])
    e = r["pSD_c"]            # the tap's pSD over the full width: abutting cells' pSD merge
    route.box(top, "pSD", 0, tmpl.TAP[0] - e, W, tmpl.TAP[1] + e)
    yv = tmpl.y_vdd
    route.pin(top, "Metal1", 0, yv, W, H, "vdd")
    _tap(top, "n", 0.3, yv + tmpl.TAP[0], W - 0.3, yv + tmpl.TAP[1])
    route.box(top, "NWell", 0, snap(yp0 - 0.31 - 0.2), W, snap(yv + tmpl.TAP[1] + r["NW_e"] + 0.01))

    # one pSD over the pmos row (the PCells' own pSD would leave slivers between columns)
    xp = [xcol[i] for i, c in enumerate(cols) if c.p]
    if xp:
        route.box(top, "pSD", min(xp) - 0.18, yp0 - 0.3, max(xp) + DEV_W + 0.18, yp0 + tmpl.wp_max + 0.3)
    devs = {}
    for i, c in enumerate(cols):
        for kind, f in (("n", c.n), ("p", c.p)):
            if f is None:
                continue
            key = (kind, f.w, f.l)
            if key not in devs:
                devs[key] = pcell(ly, "nmos" if kind == "n" else "pmos", w=fmt_len(f.w), l=fmt_len(f.l), ng=1)
            y0 = yn0 if kind == "n" else yp0
            top.insert(db.CellInstArray(devs[key].cell_index(), db.Trans(um(xcol[i]), um(y0))))

    def dev_y(kind, f):
        return (yn0, yn0 + f.w) if kind == "n" else (yp0, yp0 + f.w)

    # jumpers between adjacent strips of one net
    for kind, i in pl["jumpers"]:
        f = cols[i].n if kind == "n" else cols[i].p
        g = cols[i + 1].n if kind == "n" else cols[i + 1].p
        y0 = yn0 if kind == "n" else yp0
        route.box(top, "Metal1", xcol[i] + STRIP[1] - 0.08, y0, xcol[i + 1] + STRIP[0] + 0.08,
                  y0 + min(f.w, g.w))

    # source/drain strips: to the rail in Metal1, or up/down to a track in Metal3
    m3 = r["Mn_a"]
    for i, c in enumerate(cols):
        for kind in ("n", "p"):
            f = c.n if kind == "n" else c.p
            if f is None:
                continue
            ya, yb = dev_y(kind, f)
            for side, net in enumerate(c.nets(kind)):
                x = xcol[i] + STRIP[side]
                if net == RAILS[kind]:
                    if kind == "n":
                        route.box(top, "Metal1", x - 0.08, tmpl.RAIL - 0.01, x + 0.08, ya + 0.01)
                    else:
                        route.box(top, "Metal1", x - 0.08, yb - 0.01, x + 0.08, yv + 0.01)
                    continue
                if ("sd", kind, i, side) not in pl["terms"].get(net, []):
                    continue                      # reached by a jumper
                yvia = snap(yb - 0.145) if kind == "n" else snap(ya + 0.145)
                route.box(top, "Metal1", x - 0.145, yvia - 0.145, x + 0.145, yvia + 0.145)
                route.box(top, "Metal2", x - 0.145, yvia - 0.25, x + 0.145, yvia + 0.25)
                _cut(top, "Via1", x, yvia)
                _cut(top, "Via2", x, yvia)
                yt = ytr[net]
                lo, hi = (yvia - 0.145, yt + 0.145) if kind == "n" else (yt - 0.145, yvia + 0.145)
                route.box(top, "Metal3", x - m3 / 2, lo, x + m3 / 2, hi)
                _cut(top, "Via2", x, yt)

    # gates: poly from the device(s) to the gate net's track, contact + Via1 there
    for i, c in enumerate(cols):
        f = c.n or c.p
        x = xcol[i] + GATE_X
        yt = ytr[f.g]
        ys = []
        if c.n:
            ys.append(yn0 + c.n.w + 0.18)
        if c.p:
            ys.append(yp0 - 0.18)
        lo, hi = min(ys + [yt - 0.15]), max(ys + [yt + 0.15])
        route.box(top, "GatPoly", x - 0.065, lo, x + 0.065, hi)
        route.box(top, "GatPoly", x - 0.15, yt - 0.15, x + 0.15, yt + 0.15)
        route.box(top, "Cont", x - 0.08, yt - 0.08, x + 0.08, yt + 0.08)
        route.box(top, "Metal1", x - 0.145, yt - 0.16, x + 0.145, yt + 0.16)
        _cut(top, "Via1", x, yt)

    # tracks and pin lanes
    for net, ts in pl["terms"].items():
        xs = []
        for t in ts:
            if t[0] == "pinx":
                xs.append(t[1])
            elif t[0] == "g":
                xs.append(xcol[t[2]] + GATE_X)
            else:
                xs.append(xcol[t[2]] + STRIP[t[3]])
        yt = ytr[net]
        route.box(top, "Metal2", min(xs) - 0.145, yt - 0.145, max(xs) + 0.145, yt + 0.145)
    for p, x in pl["lane"].items():
        yt = ytr[p]
        _cut(top, "Via2", x, yt)
        route.box(top, "Metal3", x - m3 / 2, 0, x + m3 / 2, yt + 0.145)
        route.pin(top, "Metal3", x - m3 / 2, 0, x + m3 / 2, 0.5, p)
    return top


def _cut(cell, layer, x, y):
    h = VIA / 2 if layer != "Cont" else 0.08
    route.box(cell, layer, x - h, y - h, x + h, y + h)


def _tap(cell, kind, x1, y1, x2, y2):
    """p-tap (in pSD) or n-tap (Activ in the NWell) with contacts and Metal1."""
    r = rules()
    route.box(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        e = r["pSD_c"]
        route.box(cell, "pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    route.via_array(cell, "Cont", x1, y1, x2, y2, enc=r["Cnt_c"])


# ---------------------------------------------------------------- library and views
def library(specs: list[Spec] | None = None) -> tuple[list[Spec], Template]:
    """The default leaf cells and their common row template."""
    specs = specs or [inv(), nand2(), nor2(), maj3n(), xor2(), dff(), clkbuf()]
    return specs, template_for(specs)


def cell_name(spec: Spec, tmpl: Template) -> str:
    return f"{spec.name}_h{tmpl.n_tracks}_{_tag(tmpl.wn_max)}_{_tag(tmpl.wp_max)}"


def _renamed(text: str, old: str, new: str) -> str:
    import re
    return re.sub(rf"\b{re.escape(old)}\b", new, text)


def write_views(spec: Spec, tmpl: Template, root: Path = BUILD / "cells", layout=None) -> Path:
    """GDS, SPICE, CDL, symbol and LEF of one cell into root/<cell>/ (together or not at all)."""
    cell = compile_cell(spec, tmpl, layout)
    name = cell.name
    sides = {p: "left" for p in spec.inputs}
    sides.update({p: "right" for p in spec.outputs})
    sides.update(vdd="top", vss="bottom")
    return publish(cell, spec.ports, root, spice=lambda: _renamed(spice_text(spec), spec.name, name),
                   cdl=lambda: _renamed(cdl_text(spec), spec.name, name), sides=sides, title=spec.doc,
                   uses={"vdd": "POWER", "vss": "GROUND"}, standalone_gds=True)


def sheet(specs: list[Spec], tmpl: Template, name: str = "adc_gates_sheet", gap: float = 4.0):
    """Every cell of `specs` side by side, `gap` um apart, in one top cell (one DRC run signs
    off the whole library; each cell keeps its own LVS against its CDL)."""
    ly = new_layout()
    top = ly.create_cell(name)
    x = 0.0
    for s in specs:
        c = compile_cell(s, tmpl, ly)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(um(x), 0)))
        x = snap(x + layout_plan(s)["width"] + gap)
    return top


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.gates [OUTDIR]: views of every default cell (build/cells)."""
    import sys
    a = sys.argv[1:] if argv is None else argv
    root = Path(a[0]) if a else BUILD / "cells"
    specs, tmpl = library()
    for s in specs:
        print(write_views(s, tmpl, root))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
