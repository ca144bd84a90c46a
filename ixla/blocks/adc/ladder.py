"""The flash ADC's reference ladder `adc_ladder_b<B>_...`: 2^B equal kit poly resistors in series
between VRN (bottom) and VRP (top), a tap at every segment boundary, `n_dummy` dummy segments at
each end (both terminals on the end node), laid as one column of pitch `pitch_um` so that part 2
can stand it beside the comparator slices (docs/adc_ladder_encoder.md).

Pins: vrp, vrn (Metal2, right edge), t1 .. t<2^B-1> (Metal2, right edge, tap k at
y = (n_dummy + k) * pitch), vss (Metal1 p-tap strip on the left: the resistors' substrate).
Tap k is at VRN + k (VRP - VRN) / 2^B.

The segment resistance comes from the kickback/settling analysis `analysis()` with the design
data in ladder.yaml; `ladder(b, r_seg, ...)` itself is a plain function of its parameters.
"""
from __future__ import annotations

import math
import tempfile
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import yaml

from ixla import BUILD
from ixla.layout import resistor, route
from ixla.layout.leafkit import fmt_len, new_layout, pcell, rules, snap, um
from ixla.views import cdl as cdlv
from ixla.views.publish import VIEWS, publish

DESIGN = Path(__file__).with_name("ladder.yaml")
KINDS = resistor.KINDS
HEAD = {"rsil": 0.53, "rppd": 0.61, "rhigh": 0.61}   # PCell bbox beyond the body, each end (um)
TAP_LEN = 1.0                                       # tap pin length beyond the column (um)


@lru_cache(maxsize=1)
def design() -> dict:
    return yaml.safe_load(DESIGN.read_text())


def check_b(b) -> int:
    if isinstance(b, bool) or not isinstance(b, int) or not 2 <= b <= 8:
        raise ValueError(f"b (resolution) must be an integer 2..8, got {b!r}")
    return b


# ---------------------------------------------------------------- analysis
def analysis(b: int, r_seg: float | None = None, c_kb: float | None = None,
             d: dict | None = None) -> dict:
    """Hand analysis of the ladder for resolution `b` (docs/adc_ladder_encoder.md).

    Every tap carries C_tap = per_tap * c_gate + c_route + c_kb; at a clock edge every
    comparator kicks its taps through c_kb with the full swing, all with the same sign, so all
    taps jump by dv0 = c_kb * swing / C_tap at once.  The ladder held at both ends by the
    reference drivers is a uniform RC line: the middle tap relaxes as (4/pi) dv0 exp(-t/tau1),
    tau1 = R_tot C_tot / pi^2 (slowest mode).  Settling to eps = settle_lsb * LSB_diff within
    half a period needs tau1 <= (T/2) / ln(4 dv0 / (pi eps)), which bounds R_tot; the worst
    corner's resistance (r_worst_factor) must stay under that bound."""
    d = d or design()
    n = 2 ** check_b(b)
    ld, k = d["load"], d["kick"]
    c_kb = k["c_kb"] if c_kb is None else c_kb
    c_tap = ld["per_tap"] * ld["c_gate"] + ld["c_route"] + c_kb
    vfs = d["references"]["vrp"] - d["references"]["vrn"]
    lsb_se = vfs / n
    lsb_diff = 2 * lsb_se
    eps = d["settle_lsb"] * lsb_diff
    dv0 = c_kb * k["swing"] / c_tap
    t_half = 0.5 / d["fs"]
    tau_max = t_half / math.log(max(4 * dv0 / (math.pi * eps), math.e))
    c_tot = n * c_tap
    r_tot_max = tau_max * math.pi ** 2 / c_tot
    out = dict(b=b, n=n, c_tap=c_tap, dv0=dv0, lsb_se=lsb_se, lsb_diff=lsb_diff, eps=eps,
               tau_max=tau_max, r_tot_max_worst=r_tot_max,
               r_tot_max_typ=r_tot_max / d["r_worst_factor"], r_drv_max=r_tot_max / 50)
    if r_seg is not None:
        r_tot = n * r_seg
        tau = r_tot * c_tot / math.pi ** 2
        i = vfs / r_tot
        out.update(r_seg=r_seg, r_tot=r_tot, tau_typ=tau, tau_worst=tau * d["r_worst_factor"],
                   t_settle_typ=tau * math.log(max(4 * dv0 / (math.pi * eps), 1.0)),
                   t_settle_worst=tau * d["r_worst_factor"] * math.log(max(4 * dv0 / (math.pi * eps), 1.0)),
                   current=i, power_vdd=i * d["vdd"], power_ladder=i * vfs,
                   r_thev_mid=r_tot / 4)
    return out


# ---------------------------------------------------------------- geometry
def l_max(kind: str, pitch_um: float) -> float:
    """Longest body that fits a segment in `pitch_um` with 1 um between neighbouring PCells
    (room for the joint's via array and tap pin)."""
    return snap(pitch_um - 2 * HEAD[kind] - 1.0)


def geometry(kind: str, r_seg: float, l: float, pitch_um: float) -> tuple[float, float]:
    """(w, l) in um of one segment: body length `l`, width from the kit's PCell formula."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")
    if not r_seg > 0:
        raise ValueError(f"r_seg must be positive, got {r_seg!r}")
    lm = l_max(kind, pitch_um)
    if not 0 < l <= lm + 1e-9:
        raise ValueError(f"l = {l:g} um does not fit pitch_um = {pitch_um:g} (max {lm:g} um)")
    resistor._kit_calc()                        # loads the kit's techparams
    w_m = resistor._kit_calc()("w", r_seg, l * 1e-6, 0, 0, 0, kind)
    w = snap(w_m * 1e6)
    wmin = rules()[resistor._MINW[kind]]
    if w < wmin:
        raise ValueError(f"r_seg = {r_seg:g} ohm needs w = {w:g} um < {wmin:g} um: raise l")
    return w, snap(l)


def ladder_name(b: int = 6, r_seg: float = 2.5, kind: str = "rsil", l: float = 3.0,
                pitch_um: float = 10.0, n_dummy: int = 1) -> str:
    w, l = geometry(kind, r_seg, l, pitch_um)
    s = f"adc_ladder_b{check_b(b)}_{kind}_w{w:g}_l{l:g}_p{snap(pitch_um):g}"
    return (s + (f"_d{n_dummy}" if n_dummy != 1 else "")).replace(".", "p")


def ports(b: int) -> list[str]:
    n = 2 ** check_b(b)
    return ["vrp", "vrn"] + [f"t{k}" for k in range(1, n)] + ["vss"]


def _node(k: int, n: int) -> str:
    return "vrn" if k == 0 else "vrp" if k == n else f"t{k}"


def segments(b: int, n_dummy: int = 1) -> list[tuple[str, str, str, int]]:
    """(name, bottom node, top node, slot) from the bottom: dummies, segments, dummies."""
    n = 2 ** check_b(b)
    if isinstance(n_dummy, bool) or not isinstance(n_dummy, int) or n_dummy < 1:
        raise ValueError(f"n_dummy must be a positive integer (dummies at both ends), got {n_dummy!r}")
    out = [(f"D{i + 1}", "vrn", "vrn", i) for i in range(n_dummy)]
    out += [(f"S{k + 1}", _node(k, n), _node(k + 1, n), n_dummy + k) for k in range(n)]
    out += [(f"D{n_dummy + i + 1}", "vrp", "vrp", n_dummy + n + i) for i in range(n_dummy)]
    return out


def cdl_text(b: int = 6, r_seg: float = 2.5, kind: str = "rsil", l: float = 3.0,
             pitch_um: float = 10.0, n_dummy: int = 1) -> str:
    """LVS netlist: one R element per segment and dummy (kit LVS form R a b sub model w l)."""
    w, l = geometry(kind, r_seg, l, pitch_um)
    name = ladder_name(b, r_seg, kind, l, pitch_um, n_dummy)
    devs = [(f"R{s}", [lo, hi, "vss"], kind, {"w": fmt_len(w), "l": fmt_len(l), "m": 1, "b": 0})
            for s, lo, hi, _ in segments(b, n_dummy)]
    return cdlv.subckt(name, ports(b), devs)


def spice_text(b: int = 6, r_seg: float = 2.5, kind: str = "rsil", l: float = 3.0,
               pitch_um: float = 10.0, n_dummy: int = 1) -> str:
    """Simulation netlist: the kit's resistor subckts (X...), dummies included."""
    w, l = geometry(kind, r_seg, l, pitch_um)
    name = ladder_name(b, r_seg, kind, l, pitch_um, n_dummy)
    r_nom = resistor.resistance(kind, w, l)
    lines = [f"* {name}: reference ladder written by ixla (kit {kind}, cornerRES.lib)",
             f"* {2 ** b} segments of {r_nom:.4g} ohm nominal (w={w:g}u l={l:g}u), "
             f"{n_dummy} dummy per end; tap k = vrn + k (vrp - vrn) / {2 ** b}",
             f".subckt {name} {' '.join(ports(b))}"]
    for s, lo, hi, _ in segments(b, n_dummy):
        lines.append(f"XR{s} {lo} {hi} vss {kind} w={fmt_len(w)} l={fmt_len(l)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- layout
def segment_cell(kind: str, w: float, l: float, layout):
    """One segment: the kit `kind` PCell, body vertical (its Metal1 terminal bars below and
    above the body), with no labels of its own (labels in a child cell would name the
    ladder's nets after the child's pins; ixla.layout.resistor's leaf carries pins a/b)."""
    name = f"adc_ladder_seg_{resistor.resistor_name(kind, w, l)}"
    if layout.has_cell(name):
        return layout.cell(name)
    c = layout.create_cell(name)
    dev = pcell(layout, kind, w=fmt_len(w), l=fmt_len(l))
    c.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    return c


def _bars(cell):
    ly = cell.layout()
    it = cell.begin_shapes_rec(ly.layer(*route.L("Metal1")))
    out = []
    while not it.at_end():
        bb = it.shape().bbox().transformed(it.trans())
        out.append((bb.left * ly.dbu, bb.bottom * ly.dbu, bb.right * ly.dbu, bb.top * ly.dbu))
        it.next()
    out = sorted(set(out), key=lambda t: t[1])
    if len(out) != 2:
        raise RuntimeError(f"{cell.name}: expected 2 Metal1 terminal bars, found {len(out)}")
    return out


def ladder(b: int = 6, r_seg: float = 2.5, kind: str = "rsil", l: float = 3.0,
           pitch_um: float = 10.0, n_dummy: int = 1, layout=None):
    """Build the ladder column: segment s (dummies included) centred in slot s of height
    `pitch_um`; neighbouring terminal bars joined by Metal1 across the full width (no via in
    the current path); every tap joint brought through a Via1 array to a Metal2 pin at the
    right edge; dummy terminals tied to their end node by a Metal1 strap on the left; a p-tap
    strip (vss) on the far left over the column's full height."""
    w, l = geometry(kind, r_seg, l, pitch_um)
    ly = layout or new_layout()
    name = ladder_name(b, r_seg, kind, l, pitch_um, n_dummy)
    if ly.has_cell(name):
        return ly.cell(name)
    top = ly.create_cell(name)
    seg = segment_cell(kind, w, l, ly)
    bar_lo, bar_hi = _bars(seg)
    r = rules()
    p = snap(pitch_um)
    segs = segments(b, n_dummy)
    n_slots = len(segs)
    y_off = [snap(s * p + (p - l) / 2) for s in range(n_slots)]
    for s in range(n_slots):
        top.insert(db.CellInstArray(seg.cell_index(), db.Trans(0, um(y_off[s]))))
    x0, x1 = bar_lo[0], bar_lo[2]
    x_right = snap(x1 + TAP_LEN)
    m2h = 0.5
    via_w = max(0.6, r["V1_a"] + 2 * r["V1_c1"])
    node_y = {}
    for s in range(1, n_slots):
        ylo = snap(y_off[s - 1] + bar_hi[1])
        yhi = snap(y_off[s] + bar_lo[3])
        route.box(top, "Metal1", x0, ylo, x1, yhi)
        node = segs[s][1]
        if segs[s - 1][0].startswith("S") or segs[s][0].startswith("S"):
            y = snap((ylo + yhi) / 2)
            node_y[node] = y
            route.via_array(top, "Via1", snap(x1 - via_w), y - m2h / 2, x1, y + m2h / 2,
                            enc=(r["V1_c1"], r["V1_c1"]))
            route.pin(top, "Metal2", snap(x1 - via_w), y - m2h / 2, x_right, y + m2h / 2, node)

    # dummies: both terminal bars of every dummy on a Metal1 strap to the end node's joint
    xs = (snap(x0 - 0.3 - 0.5), snap(x0 - 0.3))
    for end in ("vrn", "vrp"):
        ys = []
        for _, _, _, s in (sg for sg in segs if sg[0].startswith("D") and sg[1] == end):
            for bar in (bar_lo, bar_hi):
                ya, yb = snap(y_off[s] + bar[1]), snap(y_off[s] + bar[3])
                route.box(top, "Metal1", xs[0], ya, x0 + 0.5, yb)
                ys += [ya, yb]
        route.box(top, "Metal1", xs[0], min(ys), xs[1], max(ys))

    # substrate tap along the left edge
    t1 = snap(xs[0] - r["M1_b"] - 0.3)
    t0 = snap(t1 - 0.6)
    route.ptap_strip(top, t0, 0.3, t1, snap(n_slots * p - 0.3))
    route.pin(top, "Metal1", t0, 0.3, t1, snap(n_slots * p - 0.3), "vss")
    return top


def tap_y(b: int, k: int, pitch_um: float = 10.0, n_dummy: int = 1) -> float:
    """y (um) of tap k's pin centre in the ladder cell (k = 0: vrn, k = 2^B: vrp)."""
    return snap((n_dummy + k) * pitch_um)


# ---------------------------------------------------------------- views
CELLS = BUILD / "cells"


def design_params(b: int) -> dict:
    dd = design()
    dz = dd["design"][check_b(b)]
    return dict(b=b, r_seg=float(dz["r_seg"]), kind=dd["kind"], l=float(dz["l"]),
                pitch_um=float(dd["pitch_um"]), n_dummy=int(dd["n_dummy"]))


def write_views(root: Path = CELLS, views=VIEWS, **params) -> Path:
    """Build one ladder and write its views into root/<name>/ (together or not at all)."""
    params = {**design_params(params.get("b", 6)), **params}
    cell = ladder(**params)
    sides = {pn: "right" for pn in ports(params["b"]) if pn.startswith("t")}
    sides.update(vrp="top", vrn="bottom", vss="left")
    return publish(cell, ports(params["b"]), root, views=views, spice=lambda: spice_text(**params),
                   cdl=lambda: cdl_text(**params), sides=sides,
                   title=f"{2 ** params['b']}-segment {params['kind']} ladder", uses={"vss": "GROUND"})


# ---------------------------------------------------------------- benches
def _netlist_file(params: dict, where: Path) -> Path:
    where.mkdir(parents=True, exist_ok=True)
    f = where / f"{ladder_name(**params)}.spice"
    f.write_text(spice_text(**params))
    return f


def _taps(b: int) -> list[str]:
    return [f"t{k}" for k in range(1, 2 ** b)]


def _mc_vectors(b: int) -> dict:
    """Per-run vectors of the MC bench: every tap and both end nodes."""
    nodes = _taps(b) + ["vrp", "vrn"]
    return dict(vec_init="\n".join(f"let m{t} = vector(runs)" for t in nodes),
                vec_store="\n".join(f"  let m{t}[run] = v({t})" for t in nodes),
                vec_names=" ".join(f"m{t}" for t in nodes))


def mc(b: int = 6, runs: int = 20, seed: int = 12, temp: float = 27.0, tag: str | None = None,
       **over) -> dict:
    """Monte Carlo of the tap voltages on res_typ_mismatch (benches/mc_adc_ladder.cir).
    Returns the taps per run (V), the ladder current and the INL per tap in LSB: single-ended
    (tap against its ideal VRN + k LSB_se, the references being the endpoints) and
    differential (the comparator's threshold t_k - t_(N-k) against its ideal, in LSB_diff)."""
    import numpy as np

    from ixla.sim.ngspice import run_bench
    params = {**design_params(b), **over}
    d = design()
    tag = tag or f"adc_ladder/mc_b{b}_s{seed}_r{runs}"
    where = BUILD / "sim" / tag
    net = _netlist_file(params, where.parent / (where.name + "_net"))
    taps = _taps(b)
    sim = run_bench("mc_adc_ladder.cir", tag, netlist=net, cell=ladder_name(**params),
                    reslib="res_typ_mismatch", temp=temp, vrp=d["references"]["vrp"],
                    vrn=d["references"]["vrn"], rdrv=d["r_drv"], runs=runs, seed=seed,
                    ports=" ".join(ports(b)),
                    **_mc_vectors(b))
    data = sim.data("mc")
    v = np.array([data[f"m{t}"] for t in taps]).T          # runs x (N-1)
    return reduce_taps(b, v, data["iref"], data["mvrp"], data["mvrn"])


def reduce_taps(b: int, v, iref=None, vrp=None, vrn=None) -> dict:
    """INL of measured tap voltages v (runs x (2^B - 1)), endpoint fit: the ideal line joins
    the measured end nodes vrp, vrn of each run (the nominal references if not given), so the
    drop across the drivers' resistance is a gain error, not INL."""
    import numpy as np
    d = design()
    n = 2 ** b
    v = np.atleast_2d(v)
    vrp = np.full(v.shape[0], d["references"]["vrp"]) if vrp is None else np.asarray(vrp)
    vrn = np.full(v.shape[0], d["references"]["vrn"]) if vrn is None else np.asarray(vrn)
    lsb = ((vrp - vrn) / n)[:, None]
    k = np.arange(1, n)[None, :]
    ideal = vrn[:, None] + k * lsb
    inl_se = (v - ideal) / lsb
    th = v - v[:, ::-1]                                   # t_k - t_(N-k)
    inl_diff = (th - (ideal - ideal[:, ::-1])) / (2 * lsb)
    out = dict(b=b, runs=v.shape[0], v=v, inl_se=inl_se, inl_diff=inl_diff,
               max_inl_se=np.abs(inl_se).max(axis=1), max_inl_diff=np.abs(inl_diff).max(axis=1),
               sigma_mid_se=float(inl_se[:, n // 2 - 1].std(ddof=1)) if v.shape[0] > 1 else 0.0,
               sigma_inl_se=float(inl_se.std(ddof=1, axis=0).max()) if v.shape[0] > 1 else 0.0,
               sigma_inl_diff=float(inl_diff.std(ddof=1, axis=0).max()) if v.shape[0] > 1 else 0.0)
    if iref is not None:
        out["iref"] = np.asarray(iref)
    return out


def op(b: int = 6, reslib: str = "res_typ", temp: float = 27.0, tag: str | None = None, **over) -> dict:
    """Tap voltages at one resistor corner (the MC bench with one run on a corner library)."""
    from ixla.sim.ngspice import run_bench
    params = {**design_params(b), **over}
    d = design()
    tag = tag or f"adc_ladder/op_b{b}_{reslib}_{temp:g}"
    where = BUILD / "sim" / tag
    net = _netlist_file(params, where.parent / (where.name + "_net"))
    taps = _taps(b)
    sim = run_bench("mc_adc_ladder.cir", tag, netlist=net, cell=ladder_name(**params),
                    reslib=reslib, temp=temp, vrp=d["references"]["vrp"], vrn=d["references"]["vrn"],
                    rdrv=d["r_drv"], runs=1, seed=1, ports=" ".join(ports(b)),
                    **_mc_vectors(b))
    import numpy as np
    data = sim.data("mc")
    v = np.array([data[f"m{t}"] for t in taps]).T
    return reduce_taps(b, v, data["iref"], data["mvrp"], data["mvrn"])


def kick(b: int = 6, corner: str = "mos_tt", reslib: str = "res_typ", temp: float = 27.0,
         c_kb: float | None = None, rdrv: float | None = None, tag: str | None = None,
         tstep: float = 2e-12, **over) -> dict:
    """Kickback settling (benches/tran_adc_ladder_kick.cir): kicks at t1 (evaluation edge) and
    t2 = t1 + T/2 (reset edge).  Returns, per edge, the worst tap, its peak error and the time
    after the edge until every tap stays within eps = settle_lsb * LSB_diff of its value before
    the kick, and each tap's error at the end of the half period (when the next edge comes)."""
    import numpy as np

    from ixla.sim.ngspice import run_bench
    params = {**design_params(b), **over}
    d = design()
    k, ld = d["kick"], d["load"]
    c_kb = k["c_kb"] if c_kb is None else c_kb
    rdrv = d["r_drv"] if rdrv is None else rdrv
    half = 0.5 / d["fs"]
    t1 = 0.5e-9
    t2 = t1 + half
    tstop = t2 + half
    tag = tag or f"adc_ladder/kick_b{b}_{corner}_{reslib}_{temp:g}_{c_kb * 1e15:g}f_{rdrv:g}"
    where = BUILD / "sim" / tag
    net = _netlist_file(params, where.parent / (where.name + "_net"))
    taps = _taps(b)
    loads = []
    for t in taps:
        for j in range(ld["per_tap"]):
            loads.append(f"XL{t}_{j} vdd {t} tail 0 sg13_lv_nmos w={ld['w']}u l={ld['l']}u ng={ld['ng']}")
        loads.append(f"Ckb_{t} {t} kick {c_kb:.6g}")
    sim = run_bench("tran_adc_ladder_kick.cir", tag, netlist=net, cell=ladder_name(**params),
                    corner=corner, reslib=reslib, temp=temp, vrp=d["references"]["vrp"],
                    vrn=d["references"]["vrn"], rdrv=rdrv, ports=" ".join(ports(b)),
                    loads="\n".join(loads), ckb=f"{c_kb:.6g}", swing=k["swing"], edge=k["edge"],
                    t1=f"{t1:.6g}", t2=f"{t2:.6g}", tstop=f"{tstop:.6g}", tstep=f"{tstep:.6g}",
                    per_tap=ld["per_tap"], lw=ld["w"], ll=ld["l"], lng=ld["ng"],
                    vec_names=" ".join(f"v({t})" for t in taps))
    data = sim.data("kick")
    time = data["time"]
    v = np.array([data[f"v({t})"] for t in taps])
    n = 2 ** b
    eps = d["settle_lsb"] * 2 * (d["references"]["vrp"] - d["references"]["vrn"]) / n
    v0 = np.array([np.interp(t1 - 1e-12, time, vv) for vv in v])
    out = dict(b=b, eps=eps, c_kb=c_kb, rdrv=rdrv, corner=corner, reslib=reslib, temp=temp,
               time=time, v=v, v0=v0, t1=t1, t2=t2, half=half, edges=[])
    for te in (t1, t2):
        sel = (time >= te) & (time <= te + half)
        tt = time[sel] - te
        err = v[:, sel] - v0[:, None]
        worst = int(np.abs(err).max(axis=1).argmax())
        bad = np.abs(err).max(axis=0) > eps
        t_settle = float(tt[np.nonzero(bad)[0][-1] + 1]) if bad.any() and bad.nonzero()[0][-1] + 1 < len(tt) \
            else (0.0 if not bad.any() else float("inf"))
        end = np.array([np.interp(te + half - 1e-12, time, vv) for vv in v]) - v0
        out["edges"].append(dict(edge=te, worst_tap=taps[worst], peak=float(np.abs(err).max()),
                                 t_settle=t_settle, err_end_max=float(np.abs(end).max()),
                                 err_end_diff_max=float(np.abs(end - end[::-1]).max()),
                                 err_end_mid=float(end[n // 2 - 1])))
    out["t_settle"] = max(e["t_settle"] for e in out["edges"])
    return out


# ---------------------------------------------------------------- report
CORNERS = (("mos_tt", "res_typ", 27.0), ("mos_ss", "res_wcs", 125.0), ("mos_ff", "res_bcs", -40.0))


def report(runs: int = 200, seed: int = 12, img: Path | None = None) -> dict:
    """The figures of docs/adc_ladder_encoder.md: per B the hand analysis, tap INL at res_typ,
    Monte Carlo INL (`runs`, fixed seed) and the kick settling at three corners; with `img`,
    the MC histogram and the settling plot as PNGs there."""
    import numpy as np
    out = {}
    for b in (4, 5, 6):
        p = design_params(b)
        a = analysis(b, p["r_seg"])
        w, l = geometry(p["kind"], p["r_seg"], p["l"], p["pitch_um"])
        m = mc(b, runs=runs, seed=seed)
        t = op(b)
        kicks = {c: kick(b, corner=c[0], reslib=c[1], temp=c[2]) for c in CORNERS}
        out[b] = dict(
            name=ladder_name(**p), w=w, l=l, r_seg_nom=resistor.resistance(p["kind"], w, l),
            analysis=a, i_typ=float(t["iref"][0]), inl_typ=float(np.abs(t["inl_se"]).max()),
            mc=dict(runs=runs, seed=seed, sigma_inl_se=m["sigma_inl_se"], sigma_mid_se=m["sigma_mid_se"],
                    sigma_inl_diff=m["sigma_inl_diff"], max_inl_se=float(m["max_inl_se"].max()),
                    max_inl_diff=float(m["max_inl_diff"].max()),
                    p99_inl_diff=float(np.percentile(m["max_inl_diff"], 99))),
            kick={f"{c[0]}/{c[1]}/{c[2]:g}C": dict(t_settle=k["t_settle"],
                                                   peak=max(e["peak"] for e in k["edges"]),
                                                   err_end=max(e["err_end_max"] for e in k["edges"]),
                                                   err_end_diff=max(e["err_end_diff_max"] for e in k["edges"]))
                  for c, k in kicks.items()})
        if img is not None and b == 6:
            _plots(b, m, kicks, Path(img))
    return out


def _plots(b, m, kicks, img: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    img.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    ax[0].hist(m["max_inl_se"], bins=20, color="C0")
    ax[0].set_xlabel("max |INL| of the taps (LSB single-ended)")
    ax[0].set_ylabel("runs")
    ax[0].set_title(f"B={b}: {m['runs']} MC runs, res_typ_mismatch")
    k = np.arange(1, 2 ** b)
    ax[1].plot(k, m["inl_se"].std(axis=0, ddof=1), label="tap (single-ended)")
    ax[1].plot(k, m["inl_diff"].std(axis=0, ddof=1), label="threshold t_k - t_(N-k)")
    ax[1].set_xlabel("tap k")
    ax[1].set_ylabel("sigma INL (LSB)")
    ax[1].set_ylim(0, 1.4 * m["inl_se"].std(axis=0, ddof=1).max())
    ax[1].legend(loc="upper center", fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(img / "adc_ladder_mc.png", dpi=90)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for (c, kk) in kicks.items():
        mid = 2 ** b // 2 - 1
        worst = int(np.abs(kk["v"] - kk["v0"][:, None]).max(axis=1).argmax())
        for idx, ls in ((mid, "-"), (worst, ":")):
            ax.plot(kk["time"] * 1e9, (kk["v"][idx] - kk["v0"][idx]) * 1e3, ls,
                    label=f"{c[0]}/{c[1]}/{c[2]:g}C t{idx + 1}")
    e = kicks[CORNERS[0]]["eps"] * 1e3
    ax.axhline(e, color="k", lw=0.5)
    ax.axhline(-e, color="k", lw=0.5)
    ax.set_ylim(-30, 30)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("tap error (mV)")
    ax.set_title(f"B={b}: kickback 20 fF x 1.2 V on every tap; +-1/4 LSB lines")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(img / "adc_ladder_kick.png", dpi=90)
    plt.close(fig)


def layout_png(cell, out: Path, window: tuple | None = None, size=(1000, 700)) -> Path:
    """A picture of `cell` (klayout's renderer, the kit's layer colours); window = (x1, y1, x2,
    y2) in um to show a part."""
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
        if window:
            v.zoom_box(db.DBox(*window))
        else:
            v.zoom_fit()
        v.save_image(str(out), *size)
    return out


def pictures(img: Path) -> list[Path]:
    """Layout pictures of docs/adc_ladder_encoder.md: the bottom of the B=6 ladder, a sheet of
    the gate cells, the left end of the B=4 encoder."""
    from ixla.blocks.adc import encoder as E
    from ixla.blocks.adc import gates as G
    img = Path(img)
    lad = ladder(**design_params(6))
    out = [layout_png(lad, img / "adc_ladder_layout.png", (-4, -1, 17, 42), (700, 1000))]
    specs, tmpl = G.library()
    sh = G.sheet(specs, tmpl)
    out.append(layout_png(sh, img / "adc_ladder_gates.png", None, (1400, 300)))
    enc = E.encoder(4)
    out.append(layout_png(enc, img / "adc_ladder_enc_layout.png", (-1, -6.5, 80, 10.5), (1400, 300)))
    return out


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.ladder views [B ...] | report | pictures"""
    import json
    import sys
    a = sys.argv[1:] if argv is None else argv
    if not a or a[0] not in ("views", "report", "pictures"):
        print("usage: python -m ixla.blocks.adc.ladder views [B ...] | report | pictures", file=sys.stderr)
        return 2
    if a[0] == "pictures":
        from ixla import ROOT
        for f in pictures(ROOT / "docs" / "img"):
            print(f)
        return 0
    if a[0] == "views":
        for b in ([int(x) for x in a[1:]] or [4, 5, 6]):
            print(write_views(b=b))
        return 0
    from ixla import ROOT
    r = report(img=ROOT / "docs" / "img")
    print(json.dumps(r, indent=1, default=float))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
