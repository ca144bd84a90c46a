"""Thermometer -> Gray -> binary encoder of the B-bit flash ADC (B = 4, 5, 6), `adc_enc_b<B>`,
composed of Ixla's own gate cells (ixla.blocks.adc.gates), registered at the output.

Logic (docs/adc_ladder_encoder.md):
  bubble correction   mn_k = !MAJ(t_(k-1), t_k, t_(k+1)),  k = 1 .. N-1  (t_0 = 1, t_N = 0:
                      mn_1 = NOR2(t_1, t_2), mn_(N-1) = NAND2(t_(N-2), t_(N-1)))
  Gray code           g_j = OR_m (m_a & !m_b),  a = 2^j (4m + 1), b = a + 2^(j+1)   (j < B-1)
                      g_(B-1) = m_(N/2)
                      terms hn = NAND2(INV(mn_a), mn_b); the OR is a balanced NAND2/NOR2 tree
  binary              b_(B-1) = g_(B-1),  b_j = b_(j+1) ^ g_j   (XOR2 chain; signal polarity is
                      tracked through the tree and fixed with an inverter where needed)
  register            d_j = DFF(b_j) on the buffered clock (clkbuf): one clock of latency
Every thermometer bit enters exactly one Gray bit, so a bubble that the majority vote leaves
(two adjacent wrong bits) corrupts at most the Gray bits of those two positions.

Pins: t1 .. t<N-1> (thermometer in), clk, d0 .. d<B-1> (binary out, d0 the LSB), vdd, vss.
Layout: the gate cells abutted in one row (shared rails), the nets routed in a channel below the
row (Metal4 tracks by the left-edge algorithm, Metal3 verticals); I/O pins on Metal3 at the
channel's bottom edge.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ixla import BUILD
from ixla.blocks.adc import gates as G
from ixla.layout import route
from ixla.layout.leafkit import new_layout, snap, um
from ixla.views import pins
from ixla.views.publish import publish


def check_b(b) -> int:
    if isinstance(b, bool) or not isinstance(b, int) or not 3 <= b <= 8:
        raise ValueError(f"b (resolution) must be an integer 3..8, got {b!r}")
    return b


@dataclass
class Inst:
    name: str
    kind: str              # key of gates.CELLS
    conn: dict             # cell pin -> net


def cell_specs() -> dict:
    """The gate cells the encoder uses (default sizes), by kind."""
    return {"inv": G.inv(), "nand2": G.nand2(), "nor2": G.nor2(), "maj3n": G.maj3n(),
            "xor2": G.xor2(), "dff": G.dff(), "clkbuf": G.clkbuf()}


def ports(b: int) -> list[str]:
    n = 2 ** check_b(b)
    return [f"t{k}" for k in range(1, n)] + ["clk"] + [f"d{j}" for j in range(b)] + ["vdd", "vss"]


def netlist(b: int) -> list[Inst]:
    """Gate instances in placement order (left to right in the row)."""
    n = 2 ** check_b(b)
    insts: list[Inst] = []
    # Gray terms: a -> (j, b); b -> j
    a_of, b_of = {}, {}
    for j in range(b - 1):
        for m in range(n // 2 ** (j + 2)):
            a = 2 ** j * (4 * m + 1)
            a_of[a] = (j, a + 2 ** (j + 1))
            b_of[a + 2 ** (j + 1)] = (j, a)
    # OR tree per Gray bit: leaves are the active-low terms, placed as soon as both children exist
    pending: dict[int, list] = {j: [] for j in range(b - 1)}     # per bit: stack of (net, pol, level)
    nleaves = {j: n // 2 ** (j + 2) for j in range(b - 1)}
    gray: dict[int, tuple] = {}
    cnt = {"or": 0}

    def t(k):
        return f"t{k}"

    def push(j, net, pol, level):
        st = pending[j]
        st.append((net, pol, level))
        while len(st) >= 2 and st[-1][2] == st[-2][2]:
            (n2, p2, lv), (n1, p1, _) = st.pop(), st.pop()
            assert p1 == p2
            cnt["or"] += 1
            out = f"or{j}_{cnt['or']}"
            # active-low inputs: NAND2 gives the OR (active high); active-high: NOR2 (active low)
            kind = "nand2" if p1 == 1 else "nor2"
            insts.append(Inst(f"X{out}", kind, {"a": n1, "b": n2, "y": out}))
            st.append((out, 1 - p1, lv + 1))
        if len(st) == 1 and st[0][2] == _log2(nleaves[j]):
            gray[j] = (st[0][0], st[0][1])

    for k in range(1, n):
        mn = f"mn{k}"
        if k == 1:
            insts.append(Inst(f"Xmaj{k}", "nor2", {"a": t(1), "b": t(2), "y": mn}))
        elif k == n - 1:
            insts.append(Inst(f"Xmaj{k}", "nand2", {"a": t(n - 2), "b": t(n - 1), "y": mn}))
        else:
            insts.append(Inst(f"Xmaj{k}", "maj3n", {"a": t(k - 1), "b": t(k), "c": t(k + 1), "yn": mn}))
        if k in a_of:
            insts.append(Inst(f"Xm{k}", "inv", {"a": mn, "y": f"m{k}"}))
        if k in b_of:
            j, a = b_of[k]
            hn = f"hn{j}_{a}"
            insts.append(Inst(f"Xh{j}_{a}", "nand2", {"a": f"m{a}", "b": mn, "y": hn}))
            push(j, hn, 1, 0)
    gray[b - 1] = (f"mn{n // 2}", 1)
    # Gray -> binary, MSB first
    bits: dict[int, tuple] = {b - 1: gray[b - 1]}
    for j in range(b - 2, -1, -1):
        (na, pa), (nb, pb) = bits[j + 1], gray[j]
        out = f"x{j}"
        insts.append(Inst(f"Xx{j}", "xor2", {"a": na, "b": nb, "y": out}))
        bits[j] = (out, pa ^ pb)
    insts.append(Inst("Xck", "clkbuf", {"a": "clk", "y": "ckb"}))
    for j in range(b - 1, -1, -1):
        net, pol = bits[j]
        if pol:
            insts.append(Inst(f"Xb{j}", "inv", {"a": net, "y": f"b{j}"}))
            net = f"b{j}"
        insts.append(Inst(f"Xd{j}", "dff", {"d": net, "clk": "ckb", "q": f"d{j}"}))
    return insts


def _log2(x: int) -> int:
    return x.bit_length() - 1


# ---------------------------------------------------------------- logic model
def evaluate(b: int, therm: list[int]) -> dict:
    """Gate-level model: the value of every combinational net for thermometer bits
    therm[k-1] = t_k (k = 1..N-1); the DFF inputs are the nets feeding Xd<j>."""
    n = 2 ** check_b(b)
    if len(therm) != n - 1:
        raise ValueError(f"therm must have {n - 1} bits for b={b}, got {len(therm)}")
    specs = cell_specs()
    val = {f"t{k}": int(therm[k - 1]) for k in range(1, n)}
    for it in netlist(b):
        if it.kind == "dff" or it.kind == "clkbuf":
            continue
        sp = specs[it.kind]
        out = sp.logic({p: val[it.conn[p]] for p in sp.inputs})
        for p, v in out.items():
            val[it.conn[p]] = v
    return val


def code(b: int, therm: list[int]) -> int:
    """The binary code the encoder registers for a thermometer pattern (gate-level model)."""
    val = evaluate(b, therm)
    dins = {it.conn["q"]: it.conn["d"] for it in netlist(b) if it.kind == "dff"}
    return sum(val[dins[f"d{j}"]] << j for j in range(b))


def thermometer(b: int, c: int) -> list[int]:
    n = 2 ** b
    return [1 if k <= c else 0 for k in range(1, n)]


def majority_count(therm: list[int]) -> int:
    """Reference code of a pattern: the number of ones after the 3-input majority vote
    (t_0 = 1, t_N = 0).  For every single bubble the vote leaves a valid thermometer code,
    so this is the code a bubble-free encoder must give."""
    full = [1] + list(therm) + [0]
    return sum(int(full[k - 1] + full[k] + full[k + 1] >= 2) for k in range(1, len(full) - 1))


def bubble_patterns(b: int, kind: str) -> list[tuple[list[int], int]]:
    """Test patterns (bits, code c of the underlying thermometer) around every code c:
    'single': one wrong bit 1 or 2 places below the transition (a 0 among the ones) or 2 or 3
              places above it (a 1 among the zeros);
    'double': two adjacent wrong bits starting 2 places from the transition (00 among the
              ones, 11 among the zeros), and two wrong bits one each side (1..10101 0..)."""
    n = 2 ** check_b(b)
    out = []
    for c in range(n):
        base = thermometer(b, c)
        if kind == "single":
            flips = [(p,) for p in (c - 1, c - 2, c + 2, c + 3)]
        elif kind == "double":
            flips = [(c - 2, c - 1), (c + 2, c + 3), (c - 1, c + 2)]
        else:
            raise ValueError(f"kind must be 'single' or 'double', got {kind!r}")
        for fl in flips:
            if all(1 <= p <= n - 1 for p in fl):
                x = list(base)
                for p in fl:
                    x[p - 1] ^= 1
                out.append((x, c))
    return out


# ---------------------------------------------------------------- netlists
def cell_name(b: int) -> str:
    return f"adc_enc_b{check_b(b)}"


def _library():
    specs = cell_specs()
    _, tmpl = G.library(list(specs.values()))
    return specs, tmpl


def _hier(b: int, form: str) -> str:
    specs, tmpl = _library()
    used = []
    for it in netlist(b):
        if it.kind not in used:
            used.append(it.kind)
    text = []
    for k in used:
        name = G.cell_name(specs[k], tmpl)
        t = G.cdl_text(specs[k]) if form == "cdl" else G.spice_text(specs[k])
        text.append(G._renamed(t, specs[k].name, name))
    name = cell_name(b)
    lines = [f"* {name}: thermometer -> Gray -> binary encoder, registered, written by ixla",
             f".subckt {name} {' '.join(ports(b))}"]
    for it in netlist(b):
        sp = specs[it.kind]
        nets = [it.conn[p] for p in sp.inputs + sp.outputs] + ["vdd", "vss"]
        lines.append(f"{it.name} {' '.join(nets)} {G.cell_name(sp, tmpl)}")
    lines.append(f".ends {name}")
    if form == "cdl":
        lines = [l.replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS") for l in lines]
    return "".join(text) + "\n".join(lines) + "\n"


def spice_text(b: int) -> str:
    return _hier(b, "spice")


def cdl_text(b: int) -> str:
    return _hier(b, "cdl")


# ---------------------------------------------------------------- layout
M3W = 0.2
TRK = 0.5            # Metal4 track pitch in the channel
CH_TOP = 0.6         # first track centre below the row


def place(insts: list[Inst], specs: dict, tmpl, layout=None):
    """Cells in a row: list of (Inst, cell, x0), and the row's width."""
    out, x = [], 0.0
    for it in insts:
        c = G.compile_cell(specs[it.kind], tmpl, layout)
        out.append((it, c, x))
        x = snap(x + G.layout_plan(specs[it.kind])["width"])
    return out, x


def _cell_pin_x(cell) -> dict:
    return {p: (bx[0].left + bx[0].right) / 2 * cell.layout().dbu
            for p, (m, bx) in pins.cell_pins(cell).items() if m == "Metal3"}


def encoder(b: int, layout=None):
    """Build adc_enc_b<B>: the row of gate cells and the routing channel below it."""
    specs, tmpl = _library()
    return gate_row(cell_name(b), netlist(b), specs, tmpl, [p for p in ports(b) if p not in ("vdd", "vss")],
                    layout=layout)


def gate_row(name: str, insts: list[Inst], specs: dict, tmpl, io: list[str], layout=None,
             rails: tuple = ("vss", "vdd")):
    """A row of gate cells (each Inst's kind names its spec in `specs`, all on template `tmpl`)
    and the Metal4 routing channel below it; every net in `io` gets a Metal3 pin at the
    channel's bottom edge.  Used by the encoder and the converter's control block."""
    ly = layout or new_layout()
    if ly.has_cell(name):
        return ly.cell(name)
    top = ly.create_cell(name)
    row, width = place(insts, specs, tmpl, ly)
    # terminals per net: x of every cell pin (top side of the channel)
    terms: dict[str, list] = {}
    for it, c, x0 in row:
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(um(x0), 0)))
        for p, px in _cell_pin_x(c).items():
            terms.setdefault(it.conn[p], []).append(("cell", snap(x0 + px)))
    # I/O pins at the bottom edge: x right of the driving/receiving cell's left edge, clear of lanes
    taken = sorted(x for ts in terms.values() for _, x in ts)
    for p in io:
        if p not in terms:
            raise RuntimeError(f"{name}: port {p} reaches no cell")
        x = _free_x(min(x for _, x in terms[p]) - 0.6, taken)
        taken = sorted(taken + [x])
        terms[p].append(("io", x))
    for net, ts in terms.items():
        if len(ts) < 2:
            raise RuntimeError(f"{name}: net {net} has one terminal")
    # left-edge track assignment (no vertical constraints: every x is distinct)
    iv = {n: (min(x for _, x in ts) - 0.145, max(x for _, x in ts) + 0.145) for n, ts in terms.items()}
    tracks: dict[str, int] = {}
    ends: list[float] = []
    for n in sorted(iv, key=lambda n: iv[n]):
        for i, e in enumerate(ends):
            if iv[n][0] >= e + 0.21 + 1e-9:
                tracks[n], ends[i] = i, iv[n][1]
                break
        else:
            tracks[n] = len(ends)
            ends.append(iv[n][1])
    ntr = len(ends)
    y_bot = snap(-(CH_TOP + (ntr - 1) * TRK) - 0.6)
    for n, ts in terms.items():
        yt = snap(-(CH_TOP + tracks[n] * TRK))
        route.box(top, "Metal4", iv[n][0], yt - 0.145, iv[n][1], yt + 0.145)
        for kind, x in ts:
            route.box(top, "Via3", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            if kind == "cell":
                route.box(top, "Metal3", x - M3W / 2, yt - 0.145, x + M3W / 2, 0.0)
            else:
                route.box(top, "Metal3", x - M3W / 2, y_bot, x + M3W / 2, yt + 0.145)
                route.pin(top, "Metal3", x - M3W / 2, y_bot, x + M3W / 2, y_bot + 0.5, n)
    route.pin(top, "Metal1", 0, 0, 1.0, tmpl.RAIL, rails[0])
    route.pin(top, "Metal1", 0, tmpl.y_vdd, 1.0, tmpl.height, rails[1])
    return top


def _free_x(x: float, taken: list[float], gap: float = 0.6) -> float:
    """The first x at or left of `x` (then right of it) at least `gap` from every taken x."""
    x = snap(x)
    for step in range(0, 4000):
        for cand in (snap(x - step * 0.05), snap(x + step * 0.05)):
            if cand > 0.3 and all(abs(cand - t) >= gap for t in taken):
                return cand
    raise RuntimeError("no free x for an I/O pin")


def channel_tracks(b: int) -> int:
    """Number of Metal4 tracks the encoder's channel needs (from a build)."""
    c = encoder(b)
    ly = c.layout()
    li = ly.layer(*route.L("Metal4"))
    ys = {s.bbox().center().y for s in c.shapes(li).each()}
    return len(ys)


# ---------------------------------------------------------------- views
def write_views(b: int, root: Path = BUILD / "cells") -> Path:
    """GDS (with its gate cells), SPICE, CDL (hierarchical, gate subckts first), symbol, LEF."""
    cell = encoder(b)
    sides = {p: "left" for p in ports(b) if p.startswith("t") or p == "clk"}
    sides.update({f"d{j}": "right" for j in range(b)})
    sides.update(vdd="top", vss="bottom")
    return publish(cell, ports(b), root, spice=lambda: spice_text(b), cdl=lambda: cdl_text(b), sides=sides,
                   title=f"{b}-bit thermometer-Gray-binary encoder, registered",
                   uses={"vdd": "POWER", "vss": "GROUND"}, standalone_gds=True)


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.encoder [B ...]: views of adc_enc_b<B> into build/cells."""
    import sys
    a = sys.argv[1:] if argv is None else argv
    try:
        bs = [int(x) for x in a] or [4, 5, 6]
        for b in bs:
            print(write_views(check_b(b)))
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
