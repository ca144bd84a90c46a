"""Benches of the flash converter adc_b<B> (benches/*_adc*.cir) and their reducers.

Corners are those of spec/adc.yaml (MOS, resistor corner, temperature, supply factor on 1.2 V).
Every converter bench drives the cell from ideal sources with stated impedances (tran_adc.cir):
input through RSRC per side, references through the stated driver resistance, clock with TR
edges (optionally jittered).  The trim codes found by the foreground calibration are held in
the slices' storage bits (set as their initial state).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import yaml

from ixla import BUILD, SPEC
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import converter as C

WORK = BUILD / "adc"


def spec_corners() -> dict:
    return yaml.safe_load((SPEC / "adc.yaml").read_text())["corners"]


def corner_of(name: str) -> dict:
    """A spec corner as bench values: mos lib, res lib, temperature, supply (V)."""
    c = spec_corners()[name]
    return dict(name=name, mos=c["mos"], res=c["res"], temp=float(c["temp"]),
                vdd=round(C.design()["vdd"] * float(c["supply"]), 4))


def conditions() -> dict:
    d = C.design()
    return dict(fs=float(d["fs"]), vdd=float(d["vdd"]), vcm=float(d["vcm"]),
                vrp=float(d["references"]["vrp"]), vrn=float(d["references"]["vrn"]),
                rsrc=float(d["bench"]["rsrc"]), rdrv=float(d["bench"]["rdrv"]),
                tr=float(d["bench"]["tr"]), jitter=float(d["bench"]["jitter"]))


def lsb(b: int) -> float:
    c = conditions()
    return 2 * (c["vrp"] - c["vrn"]) / 2 ** b


def ideal_threshold(b: int, k: int) -> float:
    """Differential input (V) of transition k (code k-1 -> k), k = 1 .. 2^B - 1."""
    return (k - 2 ** (b - 1)) * lsb(b)


# ---------------------------------------------------------------- netlists
def write_netlist(b: int, path: Path | None = None, text: str | None = None) -> Path:
    path = Path(path or WORK / "netlists" / f"{C.cell_name(b)}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    t = text if text is not None else C.spice(b)
    if not path.is_file() or path.read_text() != t:
        path.write_text(t)
    return path


# ---------------------------------------------------------------- trim state
def code_bits(code: int) -> list[int]:
    """Signed trim code -> the ten stored bits (TP0..4, TN0..4)."""
    h = C.trim_bits() // 2
    if abs(code) > 2 ** h - 1:
        raise ValueError(f"trim code {code} out of range +-{2 ** h - 1}")
    m = abs(code)
    bits = [(m >> i) & 1 for i in range(h)]
    return (bits if code > 0 else [0] * h) + (bits if code < 0 else [0] * h)


def trim_ics(b: int, codes: dict, vdd: float, prefix: str = "xdut") -> str:
    """.ic lines setting every slice's storage bits to its code (codes: k -> signed code;
    missing slices get 0)."""
    out = []
    for k in range(1, C.n_slices(b) + 1):
        bits = code_bits(int(codes.get(k, 0)))
        for i, v in enumerate(bits):
            out.append(f"v({prefix}.xcore.xs{k}.{C.trim_net(i).lower()})={v * vdd:g} "
                       f"v({prefix}.xcore.xs{k}.xb{i}.qb)={(1 - v) * vdd:g}")
    lines = []
    for i in range(0, len(out), 8):
        lines.append(".ic " + " ".join(out[i:i + 8]))
    return "\n".join(lines)


# ---------------------------------------------------------------- the converter transient
def clock_source(tclk: float, tr: float, vdd: float, ncyc: int, jitter: float = 0.0,
                 seed: int = 1) -> str:
    """The bench clock: ideal pulse, or a PWL with each edge moved by a Gaussian jitter (rms)."""
    if jitter <= 0:
        return f"Vclk clk 0 pulse(0 {vdd:g} {tclk / 2:.6g} {tr:.6g} {tr:.6g} {tclk / 2 - tr:.6g} {tclk:.6g})"
    rng = np.random.default_rng(seed)
    pts = [(0.0, 0.0)]
    for n in range(ncyc + 1):
        for edge, lvl in ((tclk / 2 + n * tclk, vdd), (tclk + n * tclk, 0.0)):
            t = edge + rng.normal(0, jitter)
            pts += [(t - tr / 2, vdd - lvl), (t + tr / 2, lvl)]
    return "Vclk clk 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def run_conv(b: int, corner: str, vid: str, ncyc: int, codes: dict | None = None, tag: str = "conv",
             netlist: Path | None = None, cell: str | None = None, extra: list[str] | None = None,
             jitter: float = 0.0, tmax: float = 50e-12, options: str = "", save: str = "",
             ic_prefix: str = "xdut", run: bool = True):
    """One transient of the converter over `ncyc` clock periods with the input source line
    `vid` (an ngspice element named Vvid between node vid and 0).  Returns the bench call
    (template, tag, params) when run=False, else the Sim."""
    from ixla.sim.ngspice import run_bench
    c = conditions()
    co = corner_of(corner)
    T = 1 / c["fs"]
    net = netlist or write_netlist(b)
    ex = [f"v(d{j})" for j in range(b)] + list(extra or [])
    prm = dict(netlist=net, cell=cell or C.cell_name(b), ports=" ".join(p.lower() for p in C.ports(b)),
               corner=f".lib cornerMOSlv.lib {co['mos']}", reslib=co["res"], temp=co["temp"], vdd=co["vdd"],
               vcm=c["vcm"], vrp=c["vrp"], vrn=c["vrn"], rdrv=c["rdrv"], rsrc=c["rsrc"], tclk=f"{T:.6g}",
               tr=f"{c['tr']:.6g}", clock=clock_source(T, c["tr"], co["vdd"], ncyc, jitter),
               vid=vid, ics=trim_ics(b, codes or {}, co["vdd"], ic_prefix), options=options,
               tstep=f"{min(20e-12, tmax):.6g}", tstop=f"{(ncyc + 0.5) * T:.6g}", tmax=f"{tmax:.6g}",
               save=save, extra=" ".join(ex))
    call = ("tran_adc.cir", f"adc/{tag}", prm)
    if not run:
        return call
    sim = run_bench(call[0], call[1], **call[2])
    check_log(sim)
    return sim


def check_log(sim) -> None:
    """ngspice only warns about an initial condition on a node that does not exist: that is an
    error here (the trim codes would not be loaded)."""
    import re
    m = re.search(r"IC on non-existent node - (\S+)", sim.log)
    if m:
        raise RuntimeError(f"{sim.deck}: initial condition on a missing node {m.group(1)}")


def read_codes(sim, b: int, ncyc: int, vdd: float) -> np.ndarray:
    """The output code read just before every rising clock edge: entry n is the code present
    at edge n (n = 0 .. ncyc - 1; edge n at (n + 1/2) T)."""
    T = 1 / conditions()["fs"]
    d = sim.data("adc")
    t = d["time"]
    ts = (np.arange(ncyc) + 0.5) * T - 0.04 * T
    code = np.zeros(ncyc, int)
    for j in range(b):
        code += (np.interp(ts, t, d[f"v(d{j})"]) > vdd / 2).astype(int) << j
    return code


def pwl_steps(values: list[float], T: float, t_change: float = 0.0, tr: float = 20e-12) -> str:
    """PWL text for a piecewise-constant input: value i held from the falling edge before edge
    i to the falling edge after it (edge i at (i + 1/2) T; changes at i T + t_change)."""
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        t = i * T + t_change
        pts += [(t, values[i - 1]), (t + tr, values[i])]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)


# ---------------------------------------------------------------- the slice array (static figures)
CLOAD = 5e-15          # F on OUTP and OUTN: the synchronising flip-flop's input and the wiring


def slice_array_text(b: int, vids: list[float], codes: list[int], vdd: float, comp_cell: str,
                     ladder_cell: str, vid_lines: list[str] | None = None) -> str:
    """The {{slices}} block of the slice-array benches (tran_adc_static, tran_adc_sine): both ladders, and per slice its input pair,
    its trim bits (ideal sources) and its comparator on its taps.  The input of slice k is the
    source Vid<k> (dc vids[k-1]) or the lines vid_lines[k-1] that drive node vid<k>."""
    n = 2 ** b
    c = conditions()
    h = C.trim_bits() // 2
    L = [f"XLA vrp vrn {' '.join(f'ta{k}' for k in range(1, n))} vss {ladder_cell}",
         f"XLB vrn vrp {' '.join(f'tb{k}' for k in range(1, n))} vss {ladder_cell}"]
    for k in range(1, n):
        bits = code_bits(int(codes[k - 1]))
        L += ([f"Vid{k} vid{k} 0 dc {vids[k - 1]:.9g}"] if vid_lines is None else [vid_lines[k - 1]])
        L += [
              f"Bp{k} ps{k} 0 v=vcm+v(vid{k})/2", f"Bn{k} ns{k} 0 v=vcm-v(vid{k})/2",
              f"Rp{k} ps{k} ip{k} {c['rsrc']:g}", f"Rn{k} ns{k} in{k} {c['rsrc']:g}"]
        L += [f"Vt{k}_{i} tr{k}_{i} 0 dc {v * vdd:g}" for i, v in enumerate(bits)]
        trims = " ".join(f"tr{k}_{i}" for i in range(2 * h))
        L += [f"X{k} ip{k} in{k} ta{k} tb{k} clk {trims} op{k} on{k} vdd vss {comp_cell}",
              f"Cop{k} op{k} 0 {CLOAD:g}", f"Con{k} on{k} 0 {CLOAD:g}"]
    return "\n".join(L)


def slice_netlist(b: int, view: str = "sch", where: Path | None = None) -> tuple[Path, str, str]:
    """(netlist file, comparator cell, ladder cell) the slice array includes: the schematic
    comparator and ladder (view 'sch'), or their extracted netlists (view 'pex')."""
    from ixla.blocks.adc import ladder as LAD
    lp = C.ladder_params(b)
    p = comp.design()
    where = Path(where or WORK / "netlists")
    where.mkdir(parents=True, exist_ok=True)
    if view == "sch":
        text = comp.spice(p) + "\n" + LAD.spice_text(**lp)
        f = where / f"slices_b{b}_sch.spice"
        if not f.is_file() or f.read_text() != text:
            f.write_text(text)
        return f, comp.cell_name(p), LAD.ladder_name(**lp)
    if view == "pex":
        # written by ixla.blocks.adc.pex (`make adc-pex`): the reduced kpex extractions of the
        # comparator and the converter's ladder, wrapped with the column's tap jogs and reference
        # lines; the record names the wrapper cells
        import json
        f = BUILD / "adc" / "pex" / f"slices_b{b}_pex.spice"
        meta = f.with_suffix(".json")
        if not f.is_file() or not meta.is_file():
            raise FileNotFoundError(f"{f}: run `make adc-pex` (python -m ixla.blocks.adc.pex extract)")
        m = json.loads(meta.read_text())
        return f, m["comp_cell"], m["ladder_cell"]
    raise ValueError(f"view must be 'sch' or 'pex' (given the extracted files), got {view!r}")


def linearity(th, q: float | None = None) -> dict:
    """DNL and INL (LSB, endpoint fit) of the transition levels th (V, ascending index k =
    1 .. 2^B - 1); missing codes (code widths <= 0)."""
    th = np.asarray(th, float)
    m = len(th)
    step = (th[-1] - th[0]) / (m - 1)
    w = np.diff(th) / step
    dnl = w - 1
    inl = (th - (th[0] + np.arange(m) * step)) / step
    return dict(dnl=[float(x) for x in dnl], inl=[float(x) for x in inl],
                dnl_max_lsb=float(np.abs(dnl).max()), inl_max_lsb=float(np.abs(inl).max()),
                missing_codes=int(np.sum(w <= 0)), lsb_fit=float(step),
                gain_error=float(step / q - 1) if q else None,
                offset_lsb=float((th[m // 2] - 0.0) / step) if q else None)


# ---------------------------------------------------------------- static transfer, one session
def _static_alters(b: int) -> str:
    """alter lines of tran_adc_static.cir: every slice's input and its ten trim bits from the
    const vectors vid, code and mag (|code|)."""
    h = C.trim_bits() // 2
    L = []
    for k in range(1, 2 ** b):
        i0 = k - 1
        L.append(f"  alter @vid{k}[dc] = const.vid[{i0}]")
        for side, (j0, rel) in enumerate(((0, "gt"), (h, "lt"))):
            for i in range(h):
                bit = f"(floor(const.mag[{i0}]/{2 ** i})-2*floor(const.mag[{i0}]/{2 ** (i + 1)}))"
                L.append(f"  alter @vt{k}_{j0 + i}[dc] = const.vsup*(const.code[{i0}] {rel} 0)*{bit}")
    return "\n".join(L)


def _static_decide(b: int) -> str:
    return "\n".join(f"  let const.dec[{k - 1}] = v(op{k})[npt-1] gt v(on{k})[npt-1]" for k in range(1, 2 ** b))


def static_call(b: int, corner: str, tag: str, netlist: tuple | None = None, view: str = "sch",
                calibrate: bool = True, nbis: int = 5, span_lsb: float = 0.5, mismatch: bool = False,
                seed: int | None = None, ncyc: int = 3, tmax: float = 100e-12, codes=None,
                nraw: int = 7, rspan_lsb: float = 12.0):
    """The bench call (template, tag, params) of tran_adc_static.cir for one corner (and one
    Monte Carlo seed): raw thresholds (nraw bisections over +-rspan_lsb; their least-squares line
    gives the calibration targets; nraw = 0: the ideal thresholds), calibration (6 decisions),
    transition bisection (nbis over target +- span_lsb), power."""
    c = conditions()
    co = corner_of(corner)
    net, cc, lc = netlist or slice_netlist(b, view)
    n = 2 ** b
    T = 1 / c["fs"]
    ideal = [ideal_threshold(b, k) for k in range(1, n)]
    ncal = C.trim_bits() // 2 + 1 if calibrate else 0
    lib = f".lib cornerMOSlv.lib {co['mos']}{'_mismatch' if mismatch else ''}"
    opts = f".option seed={int(seed)}" if seed is not None else ""
    prm = dict(netlist=net, comp=cc, ladder=lc, cell=C.cell_name(b), corner=lib, reslib=co["res"],
               temp=co["temp"], vdd=co["vdd"], vcm=c["vcm"], vrp=c["vrp"], vrn=c["vrn"], rdrv=c["rdrv"],
               rsrc=c["rsrc"], tr=f"{c['tr']:.6g}", nslices=n - 1,
               slices=slice_array_text(b, ideal, list(codes or [0] * (n - 1)), co["vdd"], cc, lc),
               ideal=f"(vector({n - 1}) + {1 - n // 2})*{lsb(b):.9g}", alters=_static_alters(b),
               decide=_static_decide(b), nraw=nraw, nraw1=nraw - 1, rspan=f"{rspan_lsb * lsb(b):.9g}",
               ncal=ncal, nbis=nbis, n2=nraw + ncal, ncal1=nraw + ncal - 1, nsteps=nraw + ncal + nbis,
               span=f"{span_lsb * lsb(b):.9g}", tdec="1.3n", tclk=f"{T:.6g}", thigh=f"{T / 2 - c['tr']:.6g}",
               tpow=f"{0.3e-9 + ncyc * T:.6g}", tmax=f"{tmax:.6g}", options=opts)
    return ("tran_adc_static.cir", f"adc/{tag}", prm)


def out_name(sim, fn: str) -> str:
    """The path of the file fn a run wrote (its deck's folder), for errors; fn where the run has
    no deck."""
    deck = getattr(sim, "deck", None)
    return str(Path(deck).parent / fn) if deck else fn


def _print_table(text: str, name: str = "table") -> dict:
    """Columns of an ngspice `print a b c > file` table (name: the file, for errors):
    ixla.sim.ngspice.read_print, which joins the tables ngspice splits a print wider than its
    `width` into and refuses a row whose field count is not its header's, a value that is not a
    finite number or an Index out of sequence (SimError, a RuntimeError), never a row left out."""
    from ixla.sim.ngspice import read_print
    return read_print(text, name)


def _undecided_text(low: list[int], high: list[int], span: str) -> str:
    """One line: which transitions ended at which edge of their search's bracket (+-span)."""
    where = [f"{', '.join(map(str, ks))} at {sign}{span}" for ks, sign in ((low, "-"), (high, "+")) if ks]
    return (f"transition(s) {'; '.join(where)} undecided: the search ended at its bracket's edge "
            "(the level may lie beyond it)")


def _masked(r: dict, und: np.ndarray, why: str) -> dict:
    """linearity()'s result r with every figure that depends on an undecided level (und: per
    transition) as None: the DNL of the codes it bounds, the INL at it (all of them, and the gain
    error, when it is an end point of the fit; the offset when it is the middle one), the maxima
    and the missing-code count; not_measured names each figure and why."""
    m = len(und)
    ends = bool(und[0] or und[-1])
    r = dict(r)
    r["dnl"] = [None if ends or und[i] or und[i + 1] else x for i, x in enumerate(r["dnl"])]
    r["inl"] = [None if ends or und[i] else x for i, x in enumerate(r["inl"])]
    gone = ["dnl_max_lsb", "inl_max_lsb", "missing_codes"] + (["lsb_fit", "gain_error"] if ends else []) \
        + (["offset_lsb"] if ends or und[m // 2] else [])
    for k in gone:
        r[k] = None
    r["not_measured"] = {k: why for k in gone}
    return r


def _grid(x, start, width: float, n: int) -> tuple[np.ndarray, np.ndarray]:
    """(index, on): where each x lies among the middles of the 2^n brackets that n halvings of
    start + [0, width] leave (index 0 .. 2^n - 1), and whether it lies on one (to 2 uV: the
    print's 6 digits).  The grids of different n share no point (odd multiples of width/2^(n+1))."""
    step = width / 2 ** n
    i = (np.asarray(x) - np.asarray(start)) / step - 0.5
    j = np.rint(i)
    return j.astype(int), (np.abs(i - j) * step < 2e-6) & (j >= 0) & (j <= 2 ** n - 1)


def static_reduce(sim, b: int, vdd: float, span_lsb: float = 0.5, nbis: int = 5, nraw: int | None = None,
                  rspan_lsb: float = 12.0) -> dict:
    """Thresholds, DNL/INL, codes and analog power from one tran_adc_static run (span_lsb, nbis,
    rspan_lsb, nraw: the searches static_call set up; nraw None: the count the raw levels show,
    the middles of n halvings of one bracket lying on a grid of its own for every n).

    A bisection never decides at its bracket's ends: a transition whose low end never moved (every
    decision 1) or whose high end never moved (every decision 0) ended at the bracket's edge, and
    its level may lie anywhere beyond it.  Such a transition is undecided: its threshold is None
    (`undecided`: k = 1 .. 2^B - 1 per edge; `search_levels` keeps the middle of every final
    bracket, where the sines' pairs are placed, never a figure), and so is every figure that
    depends on it (_masked); `not_measured` says why.  The untrimmed search likewise (raw_*).
    A table that is not the search's (rows, columns, a level off its bisection grid) is an
    error naming the file."""
    c = conditions()
    T = 1 / c["fs"]
    q = lsb(b)
    n = 2 ** b - 1
    src = out_name(sim, "static.txt")
    tab = _print_table(sim.text("static.txt"), src)
    miss = [k for k in ("code", "lo", "hi", "target", "raw") if k not in tab]
    if miss:
        raise RuntimeError(f"{src}: no column {', '.join(miss)}")
    if len(tab["lo"]) != n:
        raise RuntimeError(f"{src}: {len(tab['lo'])} transitions, adc_b{b} has {n}")
    lo, hi, code, target, raw = (tab[k] for k in ("lo", "hi", "code", "target", "raw"))
    if np.any(code != np.rint(code)) or np.any(np.abs(code) > 31):
        raise RuntimeError(f"{src}: a trim code is not a whole number in -31..31")
    # the transition search: nbis halvings of target +- span leave [lo, hi], one step wide
    span = span_lsb * q
    step = 2 * span / 2 ** nbis
    j, on = _grid((lo + hi) / 2, target - span, 2 * span, nbis)
    off = np.flatnonzero(~on | (np.abs(hi - lo - step) > 2e-6))
    if off.size:
        k = int(off[0])
        raise RuntimeError(f"{src}: transition {k + 1}: {lo[k]:.6g} .. {hi[k]:.6g} V is not a bracket of {nbis} "
                           f"bisection(s) over target {target[k]:.6g} +- {span:.6g} V")
    low, high = j == 0, j == 2 ** nbis - 1
    und = low | high
    th = (lo + hi) / 2
    r = linearity(th, q)
    if und.any():
        r = _masked(r, und, _undecided_text([k + 1 for k in np.flatnonzero(low)],
                                            [k + 1 for k in np.flatnonzero(high)], f"{span_lsb:g} LSB"))
    else:
        r["not_measured"] = {}
    # the untrimmed search: nraw halvings of ideal +- rspan
    ideal = np.array([ideal_threshold(b, k) for k in range(1, n + 1)])
    rs = rspan_lsb * q
    counts = [nraw] if nraw is not None else range(13)
    fit = next(((m, g[0]) for m in counts if (g := _grid(raw, ideal - rs, 2 * rs, m))[1].all()), None)
    if fit is None:
        how = nraw if nraw is not None else "any count 0..12 of"
        raise RuntimeError(f"{src}: the raw levels are not those of {how} bisection(s) over ideal +- {rs:.6g} V")
    nraw, ri = fit
    rl = linearity(raw, q)                     # the untrimmed transfer (ladder test: trims at 0)
    rund = np.ones(n, bool) if nraw == 0 else (ri == 0) | (ri == 2 ** nraw - 1)
    if rund.any():
        rl = _masked(rl, rund, "no untrimmed search (nraw = 0): raw holds the ideal levels" if nraw == 0 else
                     _undecided_text([k + 1 for k in np.flatnonzero(ri == 0)],
                                     [k + 1 for k in np.flatnonzero(ri == 2 ** nraw - 1)],
                                     f"{rspan_lsb:g} LSB, untrimmed"))
    r.update(raw_dnl_max_lsb=rl["dnl_max_lsb"], raw_inl_max_lsb=rl["inl_max_lsb"], raw_missing=rl["missing_codes"])
    for k, kr in (("dnl_max_lsb", "raw_dnl_max_lsb"), ("inl_max_lsb", "raw_inl_max_lsb"),
                  ("missing_codes", "raw_missing")):
        if k in rl.get("not_measured", {}):
            r["not_measured"][kr] = rl["not_measured"][k]
    # analog power over the power phase's last clock period
    fn = out_name(sim, "power.dat")
    d = sim.data("power")
    miss = [k for k in ("time", "idd", "irp", "irn") if k not in d]
    if miss:
        raise RuntimeError(f"{fn}: no vector {', '.join(miss)}")
    t = d["time"]
    if len(t) < 2 or not t[-1] - t[0] >= T:
        raise RuntimeError(f"{fn}: {t[-1] - t[0] if len(t) else 0:.3g} s of power phase, one clock period "
                           f"({T:.3g} s) needed")
    t1 = t[-1]
    m = t >= t1 - T
    if not all(np.all(np.isfinite(d[k][m])) for k in ("time", "idd", "irp", "irn")):
        raise RuntimeError(f"{fn}: a value is not finite over the last clock period")
    q_sup = float(np.trapezoid(d["idd"][m], t[m]))
    e_ref = float(np.trapezoid(d["irp"][m] * c["vrp"] + d["irn"][m] * c["vrn"], t[m]))
    r.update(codes=[int(x) for x in code], thresholds=[None if u else float(x) for x, u in zip(th, und)],
             search_levels=[float(x) for x in th], raw=[float(x) for x in raw], targets=[float(x) for x in target],
             undecided={"low": [int(k) + 1 for k in np.flatnonzero(low)],
                        "high": [int(k) + 1 for k in np.flatnonzero(high)]},
             raw_undecided=[int(k) + 1 for k in np.flatnonzero(rund)], nraw=nraw,
             at_bracket_edge=int(und.sum()), resolution_lsb=2 * span_lsb / 2 ** nbis,
             code_range_hit=int(np.sum(np.abs(code) >= 31)),
             p_analog_w=(q_sup * vdd + e_ref) / T, p_ref_w=e_ref / T)
    if "iclk" in d:      # charge through the clock source per period (in at one edge, out at the other)
        r["c_clk_eq"] = float(np.trapezoid(np.abs(d["iclk"][m]), t[m]) / 2 / vdd)
    return r


def static_figures(s: dict, fs: float) -> dict:
    """The table's static figures from static_reduce()'s result s: DNL, INL, missing codes, the
    sample rate (fs in MS/s when every transition is decided and no code is missing, 0 when a
    decided code is missing) and the resolution (log2 of the distinct codes of the decided
    levels); with an undecided transition every one of them is None (not measured), and
    `not_measured` says why."""
    why = dict(s.get("not_measured") or {})
    if s["at_bracket_edge"]:
        reason = why.get("dnl_max_lsb") or "a transition undecided"
        why.update(fs_msps=reason, resolution_bit=reason)
        return dict(dnl_max_lsb=None, inl_max_lsb=None, missing_codes=None, fs_msps=None, resolution_bit=None,
                    not_measured={k: v for k, v in why.items() if not k.startswith("raw_")})
    widths = np.diff(np.asarray(s["thresholds"], float))
    return dict(dnl_max_lsb=s["dnl_max_lsb"], inl_max_lsb=s["inl_max_lsb"], missing_codes=s["missing_codes"],
                fs_msps=fs / 1e6 if s["missing_codes"] == 0 else 0.0,
                resolution_bit=math.log2(2 + int(np.sum(widths > 0))), not_measured={})


# ---------------------------------------------------------------- coherent sine, sample by sample
def sine_plan(b: int, n: int, m: int, th, amp_dbfs: float = -0.5, jitter: float = 0.0,
              margin_lsb: float = 1.0, seed: int = 3, phase0: float = 0.3) -> dict:
    """The samples of a coherent sine (m cycles in n samples at fs, jittered edges) and the
    (sample, slice) pairs within margin_lsb of the slice's threshold th[k-1] (V), packed into
    steps of one pair per slice."""
    c = conditions()
    fs = c["fs"]
    q = lsb(b)
    fin = m * fs / n
    th = np.asarray(th, float)
    # full scale as measured: 2^B fitted LSBs about the middle of the transitions
    q_fit = (th[-1] - th[0]) / (len(th) - 1)
    mid = (th[-1] + th[0]) / 2
    a = 10 ** (amp_dbfs / 20) * q_fit * 2 ** b / 2
    rng = np.random.default_rng(seed)
    tn = np.arange(n) / fs + (rng.normal(0, jitter, n) if jitter > 0 else 0.0)
    ph = 2 * np.pi * fin * tn + phase0
    v = mid + a * np.sin(ph)
    near = [[(i, k) for k in range(1, 2 ** b) if abs(v[i] - th[k - 1]) < margin_lsb * q] for i in range(n)]
    per_slice: dict[int, list[int]] = {}
    for i, prs in enumerate(near):
        for _, k in prs:
            per_slice.setdefault(k, []).append(i)
    nsteps = max((len(x) for x in per_slice.values()), default=0)
    return dict(fin=fin, amp=a, mid=mid, v=v, ph=ph, per_slice=per_slice, nsteps=nsteps, n=n, m=m)


def sine_call(b: int, corner: str, plan: dict, codes, tag: str, netlist: tuple | None = None,
              view: str = "sch", tmax: float = 100e-12):
    c = conditions()
    co = corner_of(corner)
    net, cc, lc = netlist or slice_netlist(b, view)
    nsl = 2 ** b - 1
    te = 0.3e-9 + c["tr"] / 2
    w = 2 * np.pi * plan["fin"]
    lines = [f"Voff{k} off{k} 0 dc 0\nVamp{k} amp{k} 0 dc 0\nVph{k} ph{k} 0 dc 0\n"
             f"Bvid{k} vid{k} 0 v=v(off{k})+v(amp{k})*sin({w:.9g}*(time-{te:.6g})+v(ph{k}))"
             for k in range(1, nsl + 1)]
    steps = [f"let d{s} = vector({nsl})*0" for s in range(plan["nsteps"])]
    for s in range(plan["nsteps"]):
        # the active (sample, slice) pairs of this step; an idle slice takes the sample of the
        # nearest active slice, so that each active slice's neighbours decide as in the
        # converter at that sample (the ladder sees a real code's kickback pattern around it)
        act = {k: lst[s] for k, lst in plan["per_slice"].items() if s < len(lst)}
        ks = np.array(sorted(act))
        for k in range(1, nsl + 1):
            i = act[k] if k in act else act[int(ks[np.argmin(np.abs(ks - k))])]
            steps.append(f"alter @voff{k}[dc] = {plan['mid']:.9g}\nalter @vamp{k}[dc] = {plan['amp']:.9g}\n"
                         f"alter @vph{k}[dc] = {plan['ph'][i] % (2 * np.pi):.9g}")
        steps.append(f"tran 10p 1.3n 0 {tmax:.6g}\nlet npt = length(time)")
        steps += [f"let const.d{s}[{k - 1}] = v(op{k})[npt-1] gt v(on{k})[npt-1]" for k in range(1, nsl + 1)]
        steps.append("destroy\nsetplot const")
    if plan["nsteps"]:
        steps.append("print " + " ".join(f"d{s}" for s in range(plan["nsteps"])) + " > sine.txt")
    else:
        steps.append("let d0 = vector(2)\nprint d0 > sine.txt")
    lib = f".lib cornerMOSlv.lib {co['mos']}"
    prm = dict(netlist=net, comp=cc, ladder=lc, cell=C.cell_name(b), corner=lib, reslib=co["res"],
               temp=co["temp"], vdd=co["vdd"], vcm=c["vcm"], vrp=c["vrp"], vrn=c["vrn"], rdrv=c["rdrv"],
               rsrc=c["rsrc"], tr=f"{c['tr']:.6g}", nslices=nsl,
               slices=slice_array_text(b, [0.0] * nsl, list(codes), co["vdd"], cc, lc, vid_lines=lines),
               fin=f"{plan['fin']:.6g}", margin="(see plan)", nsteps=plan["nsteps"], steps="\n".join(steps),
               tmax=f"{tmax:.6g}", options="")
    return ("tran_adc_sine.cir", f"adc/{tag}", prm)


def sine_codes(sim, b: int, plan: dict, th) -> np.ndarray:
    """Output code per sample: the simulated decisions of the pairs near a threshold, the
    others v_n > th_k; thermometer -> code by the encoder's bubble-correcting logic."""
    from ixla.blocks.adc import encoder as E
    th = np.asarray(th, float)
    dec = (plan["v"][:, None] > th[None, :]).astype(int)          # n x (2^B - 1)
    if plan["nsteps"]:
        src = out_name(sim, "sine.txt")
        tab = _print_table(sim.text("sine.txt"), src)
        miss = [f"d{s}" for s in range(plan["nsteps"]) if f"d{s}" not in tab]
        if miss or len(tab[next(iter(tab))]) != len(th):
            raise RuntimeError(f"{src}: {len(tab[next(iter(tab))])} slices x {len(tab)} steps, the plan has "
                               f"{len(th)} x {plan['nsteps']}" + (f" (no {', '.join(miss[:3])})" if miss else ""))
        for k, lst in plan["per_slice"].items():
            for s, i in enumerate(lst):
                dec[i, k - 1] = int(round(tab[f"d{s}"][k - 1]))
    return np.array([E.code(b, list(row)) for row in dec])


def spectrum_metrics(codes, b: int, m: int) -> dict:
    """SNDR, ENOB, SFDR (dBc) of a coherent record (m cycles, no window); signal = bin m."""
    x = np.asarray(codes, float) - (2 ** b - 1) / 2
    n = len(x)
    p = np.abs(np.fft.rfft(x)) ** 2
    p[0] = 0.0
    ps = p[m]
    rest = np.delete(p, m)
    sndr = 10 * np.log10(ps / rest.sum()) if rest.sum() > 0 else float("inf")
    sfdr = 10 * np.log10(ps / rest.max()) if rest.max() > 0 else float("inf")
    return dict(sndr_db=float(sndr), enob_bit=float((sndr - 1.76) / 6.02), sfdr_dbc=float(sfdr),
                spectrum_db=[float(10 * np.log10(max(v, 1e-30) / ps)) for v in p], n=n, m=m)


# ---------------------------------------------------------------- input capacitance
CIN_PER = 4           # periods in the fit; the sine at fs/4 (one cycle per 4 periods)


def cin_call(b: int, corner: str, codes, tag: str, netlist: tuple | None = None, view: str = "sch",
             amp: float = 0.02, tmax: float = 50e-12):
    c = conditions()
    co = corner_of(corner)
    net, cc, lc = netlist or slice_netlist(b, view)
    n = 2 ** b
    T = 1 / c["fs"]
    h = C.trim_bits() // 2
    L = [f"XLA vrp vrn {' '.join(f'ta{k}' for k in range(1, n))} vss {lc}",
         f"XLB vrn vrp {' '.join(f'tb{k}' for k in range(1, n))} vss {lc}"]
    for k in range(1, n):
        bits = code_bits(int(codes[k - 1]))
        L += [f"Vt{k}_{i} tr{k}_{i} 0 dc {v * co['vdd']:g}" for i, v in enumerate(bits)]
        L += [f"X{k} vip vin ta{k} tb{k} clk {' '.join(f'tr{k}_{i}' for i in range(2 * h))} op{k} on{k} vdd vss {cc}",
              f"Cop{k} op{k} 0 {CLOAD:g}", f"Con{k} on{k} 0 {CLOAD:g}"]
    prm = dict(netlist=net, comp=cc, ladder=lc, cell=C.cell_name(b), corner=f".lib cornerMOSlv.lib {co['mos']}",
               reslib=co["res"], temp=co["temp"], vdd=co["vdd"], vcm=c["vcm"], vrp=c["vrp"], vrn=c["vrn"],
               rdrv=c["rdrv"], rsrc=c["rsrc"], tr=f"{c['tr']:.6g}", tclk=f"{T:.6g}", thigh=f"{T / 2 - c['tr']:.6g}",
               nslices=n - 1, amp=f"{amp:g}", fin=f"{c['fs'] / CIN_PER:.6g}", nper=CIN_PER, comps="\n".join(L),
               tstop=f"{(CIN_PER + 1) * T:.6g}", tmax=f"{tmax:.6g}")
    return ("tran_adc_cin.cir", f"adc/{tag}", prm)


def cin_reduce(sim) -> float:
    """Differential input capacitance (F): fundamental of i_d = (i_VIP - i_VIN)/2 against vid
    over the last CIN_PER periods."""
    c = conditions()
    T = 1 / c["fs"]
    f = c["fs"] / CIN_PER
    d = sim.data("cin")
    t = d["time"]
    w = t >= T
    tt = t[w]
    ph = np.exp(-2j * np.pi * f * tt)
    V = np.trapezoid(d["v(vid)"][w] * ph, tt)
    I = np.trapezoid((d["iip"][w] - d["iin"][w]) / 2 * ph, tt)
    return float((I / V).imag / (2 * np.pi * f))


# ---------------------------------------------------------------- linearity yield (Monte Carlo)
def yield_model(th_nom, b: int, sigma_raw: float, sigma_trim: float, step: float, codes_nom,
                sigma_ladder: float = 0.0, n: int = 20_000, seed: int = 11) -> dict:
    """Linearity yield of the calibrated converter: per sample, every slice draws a raw offset
    N(0, sigma_raw) (V); its calibration needs the code codes_nom[k] + raw/step; a slice whose
    code leaves +-31 keeps the excess as offset, the others keep a calibration residual
    N(0, sigma_trim); the ladder adds N(0, sigma_ladder).  Thresholds th_nom + these errors;
    yield = P(max |DNL| <= 0.5 and max |INL| <= 0.5 LSB, endpoint fit)."""
    rng = np.random.default_rng(seed)
    th_nom = np.asarray(th_nom, float)
    m = len(th_nom)
    cn = np.asarray(codes_nom, float)
    raw = rng.normal(0, sigma_raw, (n, m))
    need = cn[None, :] + raw / step
    excess = (np.abs(need) - 31).clip(min=0) * np.sign(need) * step
    th = th_nom[None, :] + excess + rng.normal(0, sigma_trim, (n, m)) + rng.normal(0, sigma_ladder, (n, m))
    st = (th[:, -1] - th[:, 0]) / (m - 1)
    dnl = np.abs(np.diff(th, axis=1) / st[:, None] - 1).max(1)
    inl = np.abs((th - (th[:, :1] + np.arange(m) * st[:, None])) / st[:, None]).max(1)
    ok = (dnl <= 0.5) & (inl <= 0.5)
    return dict(yield_pct=float(100 * ok.mean()), n=n, dnl_max=[float(x) for x in dnl[:2000]],
                inl_max=[float(x) for x in inl[:2000]], range_hit_pct=float(100 * np.mean(np.any(excess != 0, axis=1))))


# ---------------------------------------------------------------- digital power
def digital_call(b: int, corner: str, codes: list[int], cckc: float, tag: str, tmax: float = 50e-12):
    """tran_adc_digital.cir: clock buffers, synchronising flip-flops and encoder of adc_b<B>,
    the flip-flop inputs following the thermometer codes `codes` (one per period)."""
    from ixla.blocks.adc import encoder as E
    c = conditions()
    co = corner_of(corner)
    T = 1 / c["fs"]
    n = 2 ** b
    net = write_netlist(b)
    tchg = 0.6e-9
    src = []
    for k in range(1, n):
        lv = [co["vdd"] if code >= k else 0.0 for code in codes]
        pts = [f"0 {lv[0]:g}"]
        for i in range(1, len(lv)):
            t = (i - 0.5) * T + tchg
            pts += [f"{t:.6g} {lv[i - 1]:g}", f"{t + c['tr']:.6g} {lv[i]:g}"]
        src.append(f"Vo{k} o{k} 0 pwl({' '.join(pts)})")
    ins = [C._gate_line("Xckc", "ckc", {"a": "clk", "y": "ckc"}),
           C._gate_line("Xcks", "cks", {"a": "clk", "y": "cks"})]
    ins += [C._gate_line(f"Xs{k}", "sync", {"d": f"o{k}", "clk": "cks", "q": f"th{k}"}) for k in range(1, n)]
    enc = {**{f"t{k}": f"th{k}" for k in range(1, n)}, "clk": "cks", **{f"d{j}": f"d{j}" for j in range(b)},
           "vdd": "vdd", "vss": "vss"}
    ins.append(f"Xenc {' '.join(enc[p] for p in E.ports(b))} {E.cell_name(b)}")
    prm = dict(netlist=net, cell=C.cell_name(b), corner=f".lib cornerMOSlv.lib {co['mos']}", temp=co["temp"],
               vdd=co["vdd"], tclk=f"{T:.6g}", thalf=f"{T / 2:.6g}", thigh=f"{T / 2 - c['tr']:.6g}",
               tr=f"{c['tr']:.6g}", tchg=f"{tchg:g}", cckc=f"{cckc:.6g}",
               nslices=n - 1, insts="\n".join(ins).replace(" VDD ", " vdd ").replace(" VSS ", " vss "),
               sources="\n".join(src), tstop=f"{(len(codes) + 0.5) * T:.6g}", tmax=f"{tmax:.6g}",
               extra=" ".join(f"v(d{j})" for j in range(b)))
    return ("tran_adc_digital.cir", f"adc/{tag}", prm)


def digital_reduce(sim, vdd: float, ncyc: int, first: int = 2) -> float:
    """Average supply power (W) over the periods first .. ncyc-1."""
    T = 1 / conditions()["fs"]
    d = sim.data("digital")
    t = d["time"]
    m = (t >= first * T + T / 2) & (t <= ncyc * T + T / 2 - 1e-13)
    return float(np.trapezoid(d["idd"][m], t[m]) * vdd / (t[m][-1] - t[m][0]))


# ---------------------------------------------------------------- the whole table
FORMS = {
    # short (CI): B = 6 schematic at every corner: calibration + 4 bisections, the near-Nyquist
    # sine of 64 samples (31 cycles) at every corner, the low-frequency sine of 128 samples (3
    # cycles) and the jittered Nyquist sine at typ; digital power over 8 periods
    "short": dict(nbis=4, low=(128, 3, 1.0), nyq=(64, 31, 2.0), dig_cyc=8, yield_n=20_000),
    # long (make): 5 bisections, 1024-sample sines (17 and 509 cycles), 24 digital periods
    "long": dict(nbis=5, low=(1024, 17, 1.0), nyq=(1024, 509, 2.0), dig_cyc=24, yield_n=100_000),
}
LATENCY_MAX = 4


def _comp_results(live: bool) -> dict:
    """The comparator's measured figures: {mc: {sigma_raw, sigma_trim, step, n}, decision:
    {corner key: {tau, tau_in, dv_meta, p_meta}}, source}.  live=False: the record in
    converter.yaml (the short form's fixed inputs); live=True: build/results/adc_comp_long.json,
    else _short.json (corners merged, long first), else the record."""
    import json
    if live:
        out = {"decision": {}, "source": []}
        for form in ("long", "short"):
            p = BUILD / "results" / f"adc_comp_{form}.json"
            if not p.is_file():
                continue
            d = json.loads(p.read_text())
            for k, v in d["corners"].items():
                if "decision" in v and k not in out["decision"]:
                    out["decision"][k] = v["decision"]
            if "mc" not in out and d.get("mc"):
                m = next(iter(d["mc"].values()))
                raw, codes = np.array(m["raw"]), np.array(m["codes"], float)
                out["mc"] = dict(sigma_raw=float(m["sigma_raw"]), sigma_trim=float(m["sigma_trim"]),
                                 step=abs(float(np.polyfit(codes, raw, 1)[0])), n=int(m["n"]))
            out["source"].append(str(p))
            out.setdefault("digest", d.get("digest"))
        if "mc" in out:
            out["source"] = ", ".join(out["source"])
            return out
    return C.design()["comp_record"]


def comp_mc(live: bool = False) -> dict:
    """The comparator's Monte Carlo at typ: raw and calibrated offset sigma (V), trim step (V per
    code)."""
    return dict(_comp_results(live)["mc"])


def record_comp() -> dict:
    """The live comparator figures as the converter.yaml record (printed as YAML to paste)."""
    r = _comp_results(True)
    keep = ("tau", "tau_in", "dv_meta", "p_meta")
    if not r.get("digest"):
        raise RuntimeError(f"{r['source']}: no digest of the netlist and benches it ran (re-run make adc-comp-long)")
    return {"source": r["source"], "digest": r["digest"], "mc": r["mc"],
            "decision": {k: {x: float(f"{v[x]:.6g}") for x in keep} for k, v in r["decision"].items()}}


def p_meta(corner: str, b: int = 6, live: bool = False) -> dict | None:
    """Metastability error rate per sample at a spec corner from the comparator's measured
    decision figures (_comp_results): the comparator leaves dv_meta unresolved at the end of its
    evaluation (T/2); its SR latch holds that state through reset and the synchronising
    flip-flop samples it T/2 later, so the residual shrinks by exp(-(T/2 - t_su)/tau) with the
    latch's tau (taken for the SR latch too: an estimate, the SR latch's own tau is not
    measured).  None when the comparator was not characterised at that corner."""
    d = _comp_results(live)["decision"].get(comp_key(corner))
    return p_meta_of(d, b) if d else None


def comp_key(corner: str) -> str:
    """The comparator benches' name of a spec corner: mos/temp/vdd (e.g. mos_tt/27/1.2)."""
    k = corner_of(corner)
    return f"{k['mos']}/{int(k['temp'])}/{k['vdd']:g}"


def p_meta_of(d: dict, b: int = 6) -> dict:
    """p_meta (per sample) from a comparator's decision figures d (comp_benches.decision_reduce:
    tau, tau_in, dv_meta, p_meta), as p_meta() explains."""
    T = 1 / conditions()["fs"]
    # the slower of the two regeneration estimates (tau_in: from the decision times' input law)
    tau = d["tau"] if not np.isfinite(d.get("tau_in", float("nan"))) else max(d["tau"], d["tau_in"])
    t_su = 0.1e-9
    dv = d["dv_meta"] * math.exp(-(T / 2 - t_su) / tau)
    return dict(p_meta=min(1.0, 2 * dv / lsb(b)), tau=tau, dv_meta_comp=d["dv_meta"],
                p_meta_comp=d["p_meta"], t_su=t_su)


def latency_of(sim, b: int, codes: list[int], vdd: float) -> tuple[int | None, int]:
    """Clock edges from the sampling edge to valid D, and the number of wrong codes at that
    latency (the functional check of the digital path).  In tran_adc_digital the decision of
    the sample taken at edge n reaches the flip-flops' inputs tchg after edge n (code n of the
    list at edge n - 1 ... as written by digital_call: value i from (i - 1/2) T + tchg on, i.e.
    the sample of edge i - 1); D read just before edge e; latency L when D before edge
    n + L + 1 shows the sample of edge n."""
    T = 1 / conditions()["fs"]
    d = sim.data("digital")
    t = d["time"]
    n = len(codes)
    ts = (np.arange(n) + 0.5) * T - 0.05 * T
    out = np.zeros(n, int)
    for j in range(b):
        out += (np.interp(ts, t, d[f"v(d{j})"]) > vdd / 2).astype(int) << j
    best = (None, n)
    for lat in range(1, LATENCY_MAX + 1):
        # code i (the sample of edge i - 1) read before edge e = (i - 1) + lat + 1
        exp = np.array(codes[: n - lat])
        got = out[lat:]
        bad = int(np.sum(got != exp))
        if bad < best[1]:
            best = (lat, bad)
    return best


def characterize(form: str = "short", b: int = 6, corners: list[str] | None = None, view: str = "sch",
                 netlist: tuple | None = None, out: Path | None = None, log=print, resume: bool = True,
                 jitter: bool = True) -> dict:
    """Every figure of spec/adc.yaml for adc_b<B> at every corner (view 'sch': the schematic
    slice array; 'pex': the extracted one, given as netlist = (file, comparator cell, ladder
    cell)), written to build/results/adc_<view>.json (`out`).  jitter=False leaves out the
    jittered near-Nyquist sine at typ (a datasheet figure, no row of the table).  A figure that
    was not measured is None (the table judges it FAIL) and the corner's detail `not_measured`
    says why: the static figures at a corner with an undecided transition (static_reduce,
    static_figures; the linearity yield at typ too), p_meta where the comparator's record has
    no such corner.  The sines are placed on the static search's levels (search_levels)."""
    import json
    import time

    from ixla.blocks.adc import comp_benches as CB
    if form not in FORMS:
        raise ValueError(f"form must be one of {sorted(FORMS)}, got {form!r}")
    f = FORMS[form]
    corners = corners or list(spec_corners())
    c = conditions()
    q = lsb(b)
    T = 1 / c["fs"]
    tstart = time.time()
    stage_t = {}
    net = netlist or slice_netlist(b, view)
    tag0 = f"{form}_b{b}_{view}"

    # stage 1: static transfer (raw thresholds, calibration, transitions, analog power)
    t0 = time.time()
    calls = [static_call(b, co, f"{tag0}_static_{co}", netlist=net, nbis=f["nbis"]) for co in corners]
    sims, err = CB.run_all(calls, corners, resume=resume)
    if err:
        raise RuntimeError(f"adc static: {err}")
    st = {co: static_reduce(sims[co], b, corner_of(co)["vdd"], nbis=f["nbis"]) for co in corners}
    stage_t["static"] = time.time() - t0
    log(f"adc {tag0}: static at {len(corners)} corners in {stage_t['static']:.0f} s")
    for co in corners:
        if st[co]["at_bracket_edge"]:
            log(f"adc {tag0}: {co}: {st[co]['not_measured']['dnl_max_lsb']}: DNL, INL, missing codes, sample rate "
                f"and resolution not measured")

    # stage 2: sines, input capacitance, digital power
    t0 = time.time()
    plans, calls, keys = {}, [], []
    for co in corners:
        n, m, mg = f["nyq"]
        plans[(co, "nyq", 0.0)] = sine_plan(b, n, m, st[co]["search_levels"], margin_lsb=mg)
    if "typ" in corners:
        n, m, mg = f["low"]
        plans[("typ", "low", 0.0)] = sine_plan(b, n, m, st["typ"]["search_levels"], margin_lsb=mg)
        if jitter:
            n, m, mg = f["nyq"]
            plans[("typ", "nyq", c["jitter"])] = sine_plan(b, n, m, st["typ"]["search_levels"], margin_lsb=mg,
                                                           jitter=c["jitter"])
    for key, p in plans.items():
        co, kind, jit = key
        keys.append(("sine", key))
        calls.append(sine_call(b, co, p, st[co]["codes"], f"{tag0}_sine_{co}_{kind}{'_jit' if jit else ''}",
                               netlist=net))
    if "typ" in corners:
        keys.append(("cin", "typ"))
        calls.append(cin_call(b, "typ", st["typ"]["codes"], f"{tag0}_cin_typ", netlist=net))
    dcodes = {}
    for co in corners:
        p = plans[(co, "nyq", 0.0)]
        th = st[co]["search_levels"]
        dcodes[co] = [int(np.sum(v > np.asarray(th))) for v in p["v"][: f["dig_cyc"]]]
        cck = st[co].get("c_clk_eq")
        keys.append(("dig", co))
        calls.append(digital_call(b, co, dcodes[co], cck if cck else 0.0, f"{tag0}_digital_{co}"))
    res, err = CB.run_all(calls, keys, resume=resume)
    if err:
        raise RuntimeError(f"adc dynamic: {err}")
    stage_t["dynamic"] = time.time() - t0
    log(f"adc {tag0}: sines, cin, digital in {stage_t['dynamic']:.0f} s")

    # figures
    live = form == "long"
    mc = comp_mc(live)
    out_c = {}
    extra = {}
    for co in corners:
        s = st[co]
        k = corner_of(co)
        sf = static_figures(s, c["fs"])
        why = dict(sf["not_measured"])
        lv = s["search_levels"]                 # the levels the sines were planned on
        p_dig = digital_reduce(res[("dig", co)], k["vdd"], f["dig_cyc"])
        lat, bad = latency_of(res[("dig", co)], b, dcodes[co], k["vdd"])
        sn = res[("sine", (co, "nyq", 0.0))]
        pn = plans[(co, "nyq", 0.0)]
        mn = spectrum_metrics(sine_codes(sn, b, pn, lv), b, pn["m"])
        pm = p_meta(co, b, live)
        if not pm:
            why["p_meta"] = f"the comparator's decision figures hold no corner {comp_key(co)}"
        fig = dict(dnl_max_lsb=sf["dnl_max_lsb"], inl_max_lsb=sf["inl_max_lsb"], missing_codes=sf["missing_codes"],
                   fs_msps=sf["fs_msps"], enob_nyq_bit=mn["enob_bit"],
                   power_w=s["p_analog_w"] + p_dig, p_meta=pm["p_meta"] if pm else None)
        extra[co] = dict(p_analog_w=s["p_analog_w"], p_ref_w=s["p_ref_w"], p_digital_w=p_dig,
                         c_clk_eq=s.get("c_clk_eq"), codes=s["codes"], thresholds=s["thresholds"],
                         search_levels=lv, undecided=s["undecided"], at_bracket_edge=s["at_bracket_edge"],
                         dnl=s["dnl"], inl=s["inl"], gain_error=s["gain_error"], code_range_hit=s["code_range_hit"],
                         nyq=dict(sndr_db=mn["sndr_db"], sfdr_dbc=mn["sfdr_dbc"], steps=pn["nsteps"],
                                  fin=pn["fin"], spectrum_db=mn["spectrum_db"]),
                         latency=lat, digital_mismatches=bad, meta=pm)
        if co == "typ":
            pl = plans[("typ", "low", 0.0)]
            ml = spectrum_metrics(sine_codes(res[("sine", ("typ", "low", 0.0))], b, pl, lv), b, pl["m"])
            mj = None
            if jitter:
                pj = plans[("typ", "nyq", c["jitter"])]
                mj = spectrum_metrics(sine_codes(res[("sine", ("typ", "nyq", c["jitter"]))], b, pj, lv), b, pj["m"])
            # the yield model starts from the nominal levels: not with an undecided one
            y = None if s["at_bracket_edge"] else yield_model(s["thresholds"], b, mc["sigma_raw"], mc["sigma_trim"],
                                                              mc["step"], s["codes"], n=f["yield_n"])
            if y is None:
                why["lin_yield_pct"] = why["dnl_max_lsb"]
            fig.update(resolution_bit=sf["resolution_bit"], enob_low_bit=ml["enob_bit"], sfdr_dbc=ml["sfdr_dbc"],
                       lin_yield_pct=y["yield_pct"] if y else None,
                       fom_j=fig["power_w"] / (2 ** ml["enob_bit"] * c["fs"]),
                       cin_f=cin_reduce(res[("cin", "typ")]),
                       latency_cycles=float(lat) if lat is not None and bad == 0 else float("nan"))
            extra[co].update(low=dict(sndr_db=ml["sndr_db"], enob_bit=ml["enob_bit"], sfdr_dbc=ml["sfdr_dbc"],
                                      fin=pl["fin"], spectrum_db=ml["spectrum_db"], n=pl["n"], m=pl["m"]),
                             **({"nyq_jitter": dict(enob_bit=mj["enob_bit"], sndr_db=mj["sndr_db"], jitter=c["jitter"])}
                                if mj else {}),
                             **({"mc": dict(model=y["yield_pct"], n=y["n"], range_hit_pct=y["range_hit_pct"],
                                            dnl_max=y["dnl_max"][:500], inl_max=y["inl_max"][:500], comp=mc)}
                                if y else {}))
        else:
            why.pop("resolution_bit", None)     # a row of typ only
        extra[co]["not_measured"] = why
        out_c[co] = fig
    doc = dict(block="adc", cell=C.cell_name(b), b=b, form=form, view=view, corners=out_c, detail=extra,
               stage_seconds=stage_t, seconds=time.time() - tstart)
    path = Path(out or BUILD / "results" / f"adc_{view}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(doc, indent=1, default=float))
    tmp.replace(path)
    log(f"adc {tag0}: {path} in {doc['seconds']:.0f} s")
    return doc


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.adc_benches [--form short|long] [--b B] [corner ...]: every
    figure of the table into build/results/adc_sch.json."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.adc.adc_benches")
    ap.add_argument("--form", default="short", choices=sorted(FORMS))
    ap.add_argument("--b", type=int, default=6)
    ap.add_argument("--record-comp", action="store_true",
                    help="print the comparator's live figures as converter.yaml's comp_record")
    ap.add_argument("corners", nargs="*")
    a = ap.parse_args(argv)
    if a.record_comp:
        print(yaml.safe_dump({"comp_record": record_comp()}, sort_keys=False, default_flow_style=None))
        return 0
    if a.b not in C.BITS:
        ap.error(f"--b must be one of {C.BITS}")
    characterize(a.form, a.b, corners=a.corners or None)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
