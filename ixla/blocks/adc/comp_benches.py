"""Benches of the flash-ADC comparator (benches/*_adc_comp*.cir) and their reducers.

Every bench takes a netlist holding the comparator subckt, a MOS corner, temperature and supply.
The input is differential about VCM = 0.6 V; the references VRP/VRN come from ideal taps through
RTAP (the ladder's Thevenin resistance at its middle tap, stated in comparator.yaml); the outputs
drive CLOAD each (an encoder gate input).  Clock: 50 % duty, rise/fall TR.

    functional(...)      decisions at +-1/4 LSB (and any list of inputs), decision times
    offset_mc(...)       input-referred offset by Monte Carlo (bisection per run), raw and trimmed
    trim_table(...)      threshold shift of every trim code (nominal devices)
    decision(...)        decision time against input, regeneration tau, metastability error rate
    kickback(...)        disturbance of the reference tap through RTAP and its settling
    power(...)           energy per conversion at fs
    input_cap(...)       differential input capacitance at VIP/VIN
    noise(...)           input-referred noise (LTV integration of the simulated trajectory)
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.adc import comparator as comp
from ixla.sim.ngspice import Sim, SimError, jobs, promised_files, render, run_bench

CORNERS = [(m, t, v) for m in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
           for t in (-40, 27, 125) for v in (1.08, 1.2, 1.32)]
TYP = ("mos_tt", 27, 1.2)
WORK = BUILD / "adc_comp"


def conditions() -> dict:
    """Bench conditions of comparator.yaml (fs, vcm, references, rtap, cload, tr)."""
    d = comp.design_data()["bench"]
    return {k: float(v) for k, v in d.items()}


def lsb(bits: int = 6) -> float:
    c = conditions()
    return 2 * (c["vrp"] - c["vrn"]) / 2 ** bits


RECORD_BENCHES = ("tran_adc_comp.cir", "tran_adc_comp_trim.cir", "mc_adc_comp_offset.cir")


def record_digest(p: comp.CompParams | None = None) -> str:
    """What the comparator's recorded figures were measured on, as a 12-hex digest: its netlist
    (comp.spice of the design), the bench templates of the decision and Monte Carlo decks
    (RECORD_BENCHES) and the bench conditions (comparator.yaml `bench`).  The long form writes it
    into its results; converter.yaml's comp_record carries the one its figures came from
    (tests/test_adc_converter.py fails while they differ: re-run make adc-comp-long and re-record)."""
    import hashlib
    from ixla import ROOT
    h = hashlib.sha256(comp.spice(p or comp.design()).encode())
    for b in RECORD_BENCHES:
        h.update((ROOT / "benches" / b).read_bytes())
    h.update(json.dumps(conditions(), sort_keys=True).encode())
    return h.hexdigest()[:12]


def write_netlist(p: comp.CompParams | None = None, path: Path | None = None, **kw) -> Path:
    """The comparator's SPICE netlist; by default in build/adc_comp/netlists/<cell>_<hash>.spice,
    named after its content so that a deck's text identifies the netlist it ran (run_all's resume)."""
    import hashlib
    p = p or comp.design()
    text = comp.spice(p, **kw)
    h = hashlib.sha256(text.encode()).hexdigest()[:10]
    path = Path(path or WORK / "netlists" / f"{comp.cell_name(p)}_{h}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def code_bits(code: int, nbits: int) -> dict:
    """Signed trim code -> pin levels: code > 0 sets TP bits (threshold up), < 0 TN bits."""
    if abs(code) > 2 ** nbits - 1:
        raise ValueError(f"trim code {code} out of range +-{2 ** nbits - 1}")
    m = abs(code)
    out = {}
    for k in range(nbits):
        b = (m >> k) & 1
        out[f"TP{k}"] = b if code > 0 else 0
        out[f"TN{k}"] = b if code < 0 else 0
    return out


def trim_block(nbits: int, code: int = 0) -> dict:
    """The trim placeholders of a bench: one ideal source per trim pin at 0 or vdd."""
    bits = code_bits(code, nbits)
    names = [f"TP{k}" for k in range(nbits)] + [f"TN{k}" for k in range(nbits)]
    src = "\n".join(f"V{n.lower()} {n.lower()} 0 dc {{{bits[n]}*vdd}}" for n in names)
    return dict(trim_code=code, trim_sources=src, trim_nets=" ".join(n.lower() for n in names))


def corner_lib(mos: str, mismatch: bool = False) -> str:
    return f".lib cornerMOSlv.lib {mos}{'_mismatch' if mismatch else ''}"


def base_params(netlist: Path, p: comp.CompParams, corner: tuple, code: int = 0) -> dict:
    c = conditions()
    mos, temp, vdd = corner
    return dict(netlist=netlist, cell=comp.cell_name(p), corner=corner_lib(mos), temp=temp, vdd=vdd,
                vcm=c["vcm"], rtap=c["rtap"], cload=f"{c['cload']:g}", tr=f"{c['tr']:g}",
                **trim_block(p.trim_bits, code))


def tag(*parts) -> str:
    return "adc_comp/" + "_".join(str(x).replace(".", "p").replace("-", "m") for x in parts)


# ---------------------------------------------------------------- reading the decks' data
def vectors(sim, plot: str, names, until: float | None = None) -> dict:
    """The vectors `names` of `plot`.dat of a finished deck, each as long as the others, every
    value finite and (until) the time reaching `until`; else SimError, one line naming the file
    and what is wrong with it (a missing vector, a truncated or garbled run)."""
    d = sim.data(plot)
    f = Path(sim.deck).parent / f"{plot}.dat"
    missing = [n for n in names if n not in d]
    if missing:
        raise SimError(f"{f}: no vector {', '.join(missing)}")
    out = {n: np.asarray(d[n]) for n in names}
    lens = {len(v) for v in out.values()}
    if len(lens) != 1 or 0 in lens:
        raise SimError(f"{f}: vectors of unequal or zero length ({', '.join(f'{n} {len(v)}' for n, v in out.items())})")
    bad = [n for n, v in out.items() if not np.all(np.isfinite(v))]
    if bad:
        raise SimError(f"{f}: non-finite values in {', '.join(bad)}")
    if until is not None and out["time"][-1] < until * (1 - 1e-9):
        raise SimError(f"{f}: ends at {out['time'][-1]:.6g} s, before {until:.6g} s (a truncated run)")
    return out


# ---------------------------------------------------------------- functional / decision time
def _cross(t, y, lvl, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m] - lvl
    idx = np.where(np.sign(yy[:-1]) != np.sign(yy[1:]))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return float(tt[i] - yy[i] * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def functional_calls(netlist, p, corner, vids, vrd=0.0, code=0, name="func", sin_amp=0.0,
                     sin_freq=1e6, options="", save="", extra="", tstep="1p", rtap=None, ncyc=None):
    """Deck of the clocked tran bench: input vid = vids[i] during clock period i (changing at the
    falling edge, held through reset and evaluation) plus an optional sine."""
    c = conditions()
    T = 1 / c["fs"]
    pw = []
    for i, v in enumerate(vids):
        pw += [f"{i * T:.6g} {v:.6g}", f"{(i + 1) * T - 1e-12:.6g} {v:.6g}"]
    prm = base_params(netlist, p, corner, code)
    if rtap is not None:
        prm["rtap"] = rtap
    n = len(vids) if ncyc is None else ncyc
    prm.update(vrd=vrd, tclk=T, vid_pwl=" ".join(pw), tstop=(n + 0.5) * T, tstep=tstep,
               sin_amp=sin_amp, sin_freq=sin_freq, options=options, save=save, extra=extra)
    return ("tran_adc_comp.cir", tag(name, *corner, code, vrd), prm)


def functional_reduce(sim, corner, vids) -> list[dict]:
    """Per clock cycle: the input, the held decision read just before the next rising edge, the
    latch decision time (CLK 50 % to |lp - ln| = VDD/2; None, not measured, when the latch does
    not get there before the next rising edge) and the output time (CLK 50 % to OUTP = OUTN, when
    the output changes; else None).  A missing vector, a run ending before the last decision is
    read or a period without a rising CLK edge: SimError (vectors)."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    d = vectors(sim, "tran", ("time", "v(clk)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)"),
                until=len(vids) * T + T / 2 - 0.02e-9)
    t, op, on = d["time"], d["v(outp)"], d["v(outn)"]
    lp, ln = d["v(xdut.lp)"], d["v(xdut.ln)"]
    out = []
    for i, v in enumerate(vids):
        tc = _cross(t, d["v(clk)"], vdd / 2, i * T + T / 4, (i + 1) * T)
        if tc is None:
            raise SimError(f"{Path(sim.deck).parent / 'tran.dat'}: no rising CLK edge in clock period {i}")
        tl = _cross(t, np.abs(lp - ln), vdd / 2, tc, (i + 1) * T + T / 2)
        to = _cross(t, op - on, 0.0, tc, (i + 1) * T + T / 2)
        k = min(len(t) - 1, int(np.searchsorted(t, (i + 1) * T + T / 2 - 0.02e-9)))
        out.append(dict(vid=v, outp=float(op[k]), outn=float(on[k]), bit=int(op[k] > vdd / 2),
                        full_swing=bool(min(abs(op[k] - on[k]), vdd) > 0.9 * vdd),
                        t_latch=(tl - tc) if tl else None, t_out=(to - tc) if to else None))
    return out


# ---------------------------------------------------------------- offset (bisection)
def set_bits_text(nbits: int, indent: str = "    ") -> str:
    """ngspice control lines that set the trim sources from the signed vector `code`."""
    lines = [f"let mag = abs(code)"]
    for k in range(nbits):
        lines.append(f"let b{k} = floor(mag / {2 ** k}) - 2 * floor(mag / {2 ** (k + 1)})")
        lines.append(f"let vp = b{k} * (code gt 0) * {{{{vdd}}}}")
        lines.append(f"let vn = b{k} * (code lt 0) * {{{{vdd}}}}")
        lines.append(f"alter vtp{k} dc = vp")
        lines.append(f"alter vtn{k} dc = vn")
    return "\n".join(indent + l for l in lines)


def _bits_params(p, vdd) -> dict:
    return dict(set_bits=set_bits_text(p.trim_bits).replace("{{vdd}}", f"{vdd:g}"), cmax=2 ** p.trim_bits - 1)


def trim_calls(netlist, p, corner, vrd=0.0, span=0.06, nbis=12, name="trim"):
    """Deck: threshold (minus vrd) at every trim code, nominal devices."""
    prm = base_params(netlist, p, corner)
    prm.update(vrd=vrd, tstep="10p", tstop=eval_end(), span=span, nbis=nbis, **_bits_params(p, corner[2]))
    return ("tran_adc_comp_trim.cir", tag(name, *corner, vrd), prm)


def trim_reduce(sim) -> dict:
    """Threshold (minus vrd) of every trim code and its shift from code 0's; SimError when a
    vector is missing or garbled or code 0 is not there."""
    d = vectors(sim, "trim", ("code_index", "thr"))
    codes = [int(round(c)) for c in d["code_index"]]
    thr = [float(x) for x in d["thr"]]
    if 0 not in codes:
        raise SimError(f"{Path(sim.deck).parent / 'trim.dat'}: no threshold at trim code 0")
    return dict(codes=codes, thr=thr, shift=[t - thr[codes.index(0)] for t in thr])


def eval_end() -> float:
    """End of the single evaluation phase of the bisection decks: the clock rises at 0.3 ns and
    the decision is read half a period later."""
    return 0.3e-9 + 0.5 / conditions()["fs"]


def offset_calls(netlist, p, corner, runs, seed, *, vrd=0.0, trim=True, span=0.05, nbis=9,
                 name="mc", mismatch=True):
    """One Monte Carlo deck: `runs` runs, each bisecting the threshold in `nbis` decisions (raw
    offset); with `trim` each run is then calibrated (binary search of the trim code with the
    input at the ideal threshold) and its threshold bisected again (residual offset)."""
    prm = base_params(netlist, p, corner)
    prm["corner"] = corner_lib(corner[0], mismatch)
    prm.update(vrd=vrd, tstep="10p", tstop=eval_end(), span=span, nbis=nbis, runs=runs, seed=seed,
               trim=int(trim), cbits=p.trim_bits + 1, **_bits_params(p, corner[2]))
    return ("mc_adc_comp_offset.cir", tag(name, *corner, vrd, seed), prm)


def offset_reduce(sim) -> dict:
    """Raw and calibrated offset and the trim code of every Monte Carlo run; SimError when a
    vector is missing or garbled (vectors)."""
    d = vectors(sim, "mc", ("offs", "offt", "codes"))
    return dict(raw=[float(x) for x in d["offs"]], trimmed=[float(x) for x in d["offt"]],
                codes=[int(round(x)) for x in d["codes"]])


# ---------------------------------------------------------------- decision time, tau, metastability
REGEN_VIDS = [1e-3, 1e-4, 1e-5]
BIG = 0.02
TIGHT = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"
# the threshold fit (fit_thresholds), limited by counts: grid points per threshold, then zoom
# rounds of a finer grid about the best point
FIT_GRID, FIT_ZOOM, FIT_ROUNDS = 200, 21, 12
# tau is taken from the decisions within this factor of the smallest distance from the threshold
TAU_NEAR = 2.0


def decision_vids(q: float) -> list[float]:
    """+-1/4 LSB alternating, then each small input twice after a large input of the opposite
    sign and twice after one of the same sign: the previous decision moves the threshold (the
    comparator's memory), so the four decisions per amplitude face two different distances from
    it, and decision_reduce fits the threshold after each sign from them."""
    v = [q / 4, -q / 4, q / 4, -q / 4]
    for a in REGEN_VIDS:
        v += [BIG, -a, -BIG, a, -BIG, -a, BIG, a]
    return v


def decision_calls(netlist, p, corner, name="dec"):
    return functional_calls(netlist, p, corner, decision_vids(lsb()), name=name, options=TIGHT, tstep="1p")


def _regen_tau(t, dl, t0, t1):
    """Regeneration time constant from the exponential growth of |lp - ln| between 2 and 60 mV;
    nan (not measured) without four points of growth through that range between t0 and t1."""
    m = (t >= t0) & (t <= t1)
    tt, y = t[m], np.abs(dl[m])
    if not np.any(y > 60e-3):
        return float("nan")
    i0 = np.argmax(y > 2e-3)
    i1 = np.argmax(y > 60e-3)
    if i1 <= i0 + 3:
        return float("nan")
    k = slice(i0, i1)
    rate = np.polyfit(tt[k], np.log(y[k]), 1)[0]
    return float(1 / rate) if rate > 0 else float("nan")


def _bracket(v, bit) -> tuple[float, float]:
    """The interval a threshold must lie in for decisions (input v, bit) to be right about it:
    above every input decided 0, below every input decided 1 (-inf / inf where there is none)."""
    v, bit = np.asarray(v, float), np.asarray(bit)
    lo = float(np.max(v[bit == 0])) if np.any(bit == 0) else -math.inf
    hi = float(np.min(v[bit == 1])) if np.any(bit == 1) else math.inf
    return lo, hi


def _line_fit(lnd, t):
    """Least squares t = c - tau ln d along the last axis, for every leading index of lnd at
    once: (c, tau, rms residual)."""
    xm = lnd.mean(-1, keepdims=True)
    x = lnd - xm
    y = t - t.mean()
    sxx = (x * x).sum(-1)
    slope = (x * y).sum(-1) / np.where(sxx > 0, sxx, np.nan)
    c = t.mean() - slope * xm[..., 0]
    res = t - (c[..., None] + slope[..., None] * lnd)
    return c, -slope, np.sqrt((res * res).mean(-1))


def fit_thresholds(v, prev, bit, t) -> dict:
    """The comparator's effective thresholds from its small-input decisions (input v after a
    large input of sign prev, decided bit, decision time t; decided ones only).

    The previous decision moves the threshold (memory): to th_pos after a positive large input,
    to th_neg after a negative one.  Each decision then follows the regenerative latch's law
    t = c - tau_in ln|v - th_prev|: its time grows with the log of 1 / (distance from the
    threshold it actually faced).  Each threshold is searched inside the interval its own
    decisions leave (every bit right about it: _bracket), on a grid of FIT_GRID points each,
    refined FIT_ROUNDS times by a FIT_ZOOM-point grid about the best pair; at every pair c and
    tau_in follow by linear least squares and the pair with the smallest rms residual wins.
    Returns th_pos, th_neg, c, tau_in, rms (s) and the brackets; bracketed=False (thresholds
    nan) when a threshold is not enclosed by its decisions (every input decided the same way
    after that sign, or bits that no single threshold explains)."""
    v, prev, bit, t = (np.asarray(x, float) for x in (v, prev, bit, t))
    br = {s: _bracket(v[prev == s], bit[prev == s]) for s in (1.0, -1.0)}
    out = dict(bracket_pos=list(br[1.0]), bracket_neg=list(br[-1.0]))
    if not all(math.isfinite(lo) and math.isfinite(hi) and lo < hi for lo, hi in br.values()) or len(t) < 3:
        return dict(out, bracketed=False, th_pos=math.nan, th_neg=math.nan, c=math.nan, tau_in=math.nan,
                    rms=math.nan)
    pos = prev == 1.0
    (lp_, hp_), (ln_, hn_) = br[1.0], br[-1.0]
    # the first grid spans each bracket; every zoom keeps the pair strictly inside it
    gp = lp_ + (hp_ - lp_) * (np.arange(FIT_GRID) + 0.5) / FIT_GRID
    gn = ln_ + (hn_ - ln_) * (np.arange(FIT_GRID) + 0.5) / FIT_GRID
    sp, sn = (hp_ - lp_) / FIT_GRID, (hn_ - ln_) / FIT_GRID
    best = None
    for _ in range(FIT_ROUNDS + 1):
        P, N = np.meshgrid(gp, gn, indexing="ij")
        th = np.where(pos, P[..., None], N[..., None])
        c, tau, rms = _line_fit(np.log(np.abs(v - th)), t)
        k = np.unravel_index(np.nanargmin(rms), rms.shape)
        best = (float(P[k]), float(N[k]), float(c[k]), float(tau[k]), float(rms[k]))
        # zoom: FIT_ZOOM points over +-2 steps of the last grid about the best pair
        sp, sn = 4 * sp / (FIT_ZOOM - 1), 4 * sn / (FIT_ZOOM - 1)
        off = np.arange(FIT_ZOOM) - (FIT_ZOOM - 1) / 2
        gp = np.clip(best[0] + off * sp, lp_ + 1e-3 * sp, hp_ - 1e-3 * sp)
        gn = np.clip(best[1] + off * sn, ln_ + 1e-3 * sn, hn_ - 1e-3 * sn)
    return dict(out, bracketed=True, th_pos=best[0], th_neg=best[1], c=best[2], tau_in=best[3], rms=best[4])


def decision_reduce(sim, corner) -> dict:
    """Decision time, regeneration and metastability of the comparator (the decision deck).

    Decision times at +-1/4 LSB (latch: CLK 50 % to |lp - ln| = VDD/2; output: to OUTP = OUTN).
    Metastability: each small input (REGEN_VIDS, four decisions each, after +-BIG) is decided
    against the threshold the previous decision left -- the comparator's memory moves it to
    th_pos after a positive large input and to th_neg after a negative one (fit_thresholds: bits
    right about it, decision times on one law t = c - tau_in ln|vid - th|).  tau_in is that
    slope against the distance from the effective threshold; tau, the latch's regeneration time
    constant, is the exponential growth of |lp - ln| between 2 and 60 mV, the largest over the
    decisions within a factor TAU_NEAR of the smallest distance (the trajectories that start at
    the metastable point; farther ones begin to regenerate while the first stage still
    integrates).  dv_meta, the input distance still unresolved at the end of the evaluation phase
    (T/2 after the rising edge), is extrapolated from the slowest decision (nearest the
    threshold) along the larger of tau and tau_in; the metastability error rate per sample is
    2 dv_meta / LSB (input uniform over the full scale, one threshold per LSB).  `wrong_small`
    counts decisions of the wrong sign about 0 V among the small inputs (the memory at work;
    ngspice has no noise), `wrong_eff` those of the wrong sign about the fitted thresholds (0
    when the fit explains every bit).  When the small inputs do not enclose a threshold
    (bracketed False: e.g. a systematic offset beyond 1 mV) tau_in and dv_meta are nan: the deck
    saw no metastable decision; so are dv_meta and p_meta (not measured) when tau is (no
    trajectory near the threshold grew through 2..60 mV)."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    q = lsb()
    vids = decision_vids(q)
    rows = functional_reduce(sim, corner, vids)
    d = vectors(sim, "tran", ("time", "v(xdut.lp)", "v(xdut.ln)"))
    t = d["time"]
    dl = d["v(xdut.lp)"] - d["v(xdut.ln)"]
    head = rows[:4]
    ok_q = all(r["bit"] == (1 if r["vid"] > 0 else 0) and r["full_swing"] for r in head)
    per = {}
    wrong = 0
    small = []                           # (period, vid, sign of the previous input, bit, t_latch)
    for i, r in enumerate(rows[4:], 4):
        if abs(r["vid"]) >= BIG:
            continue
        a = abs(r["vid"])
        tl = r["t_latch"] if r["t_latch"] is not None else float("inf")
        per[a] = max(per.get(a, 0.0), tl)
        wrong += int(r["bit"] != (1 if r["vid"] > 0 else 0))
        small.append((i, r["vid"], float(np.sign(vids[i - 1])), r["bit"], tl))
    si, sv, sp, sb, st = (np.array(x, float) for x in zip(*small))
    fin = np.isfinite(st)
    fit = fit_thresholds(sv[fin], sp[fin], sb[fin], st[fin])
    th = np.where(sp > 0, fit["th_pos"], fit["th_neg"])
    dist = np.abs(sv - th)
    tau_in = fit["tau_in"]
    # tau from the trajectories that start nearest the metastable point (docstring); without a
    # fitted threshold, from the nominal inputs <= 100 uV
    near = dist <= TAU_NEAR * np.nanmin(dist) if fit["bracketed"] else np.abs(sv) <= 1e-4
    taus = [_regen_tau(t, dl, k * T + T / 2, k * T + T) for k in si[near]]
    tau = float(np.nanmax(taus)) if np.isfinite(taus).any() else float("nan")
    ttau = max(tau, tau_in) if np.isfinite(tau_in) else tau
    anchor = None
    if fit["bracketed"] and fin.any():
        # extrapolate from the slowest decided decision (nearest the threshold) along the steeper
        # slope; a decision still undecided a period after its edge was within dv_meta at T/2
        j = int(np.argmax(np.where(fin, st, -np.inf)))
        anchor = dict(vid=float(sv[j]), prev=float(sp[j]), dist=float(dist[j]), t_latch=float(st[j]))
        if np.isfinite(ttau) and ttau > 0:
            dv_meta = float(dist[j] * np.exp((st[j] - T / 2) / ttau))
            if (~fin).any():
                dv_meta = max(dv_meta, float(np.max(dist[~fin])))
        else:
            dv_meta = float("nan")
        wrong_eff = int(np.sum(fin & ((sv > th).astype(int) != sb)))
    else:
        dv_meta, wrong_eff = float("nan"), None
    decisions = [dict(vid=float(a), prev=float(b), bit=int(e), t_latch=float(f), dist=float(g))
                 for a, b, e, f, g in zip(sv, sp, sb, st, dist)]
    return dict(corner=list(corner), correct_qlsb=ok_q,
                t_latch_qlsb=float(max(r["t_latch"] or np.inf for r in head)),
                t_out_qlsb=float(max(r["t_out"] or np.inf for r in head[1:])),
                tau=tau, tau_in=float(tau_in), dv_meta=dv_meta,
                p_meta=min(1.0, 2 * dv_meta / q) if np.isfinite(dv_meta) else float("nan"),
                th_pos=fit["th_pos"], th_neg=fit["th_neg"], shift=(fit["th_pos"] - fit["th_neg"]) / 2,
                fit_rms=fit["rms"], bracketed=fit["bracketed"], anchor=anchor, decisions=decisions,
                wrong_small=wrong, wrong_eff=wrong_eff, n_small=4 * len(REGEN_VIDS),
                t_latch_small={f"{a:.0e}": float(per[a]) for a in sorted(per)})


# ---------------------------------------------------------------- kickback and power
def kick_calls(netlist, p, corner, rtap, name="kick"):
    """Input and references at the same point (vid = vrd = 0: the slice at its threshold), eight
    periods, the tap sources behind rtap."""
    return functional_calls(netlist, p, corner, [0.0] * 8, name=f"{name}{int(rtap)}", rtap=rtap, tstep="1p")


def kick_reduce(sim, corner, rtap) -> dict:
    """Disturbance of the VRP and VRN pins (the ladder taps) behind rtap over the last six
    periods: peak (V), charge per clock edge into the tap (C, the integral of the tap current
    over the half period after the edge), its equivalent coupling capacitance Q / VDD, the
    residual error at the next rising edge (when the comparator samples), and the time after
    each edge until the tap stays within 0.1 mV.  The deck's eight periods must be there
    (vectors: else SimError)."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    d = vectors(sim, "tran", ("time", "v(vrp)", "v(vrn)"), until=8 * T + T / 2)
    t = d["time"]
    out = {}
    for pin, v0 in (("vrp", c["vcm"]), ("vrn", c["vcm"])):
        dev = d[f"v({pin})"] - v0
        m = t >= 2 * T
        peak = float(np.max(np.abs(dev[m])))
        qs, settle = [], []
        for i in range(2, 8):
            for te in (i * T + T / 2, (i + 1) * T):          # rising, falling edge
                w = (t >= te) & (t <= te + T / 2)
                qs.append(float(np.trapezoid(-dev[w] / rtap, t[w])))
                big = np.where(np.abs(dev[w]) > 1e-4)[0]
                settle.append(float(t[w][big[-1]] - te) if len(big) else 0.0)
        k = [int(np.searchsorted(t, i * T + T / 2 - 5e-12)) for i in range(3, 8)]
        out[pin] = dict(peak=peak, q_edge=float(np.max(np.abs(qs))), c_kb=float(np.max(np.abs(qs)) / vdd),
                        at_sample=float(np.max(np.abs(dev[k]))), settle_0p1mV=float(np.max(settle)))
    return dict(corner=list(corner), rtap=rtap, **out)


def power_reduce(sim, corner, first=2) -> dict:
    """Energy per conversion from the supply (and, separately, from the clock source driving
    CLK) averaged over whole periods after the first `first`; power at fs.  A run ending
    inside a period (the decks end at the end of one) or without a whole period after the first
    `first`: SimError."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    d = vectors(sim, "tran", ("time", "idd", "iclk", "v(clk)"))
    t = d["time"]
    m = int(round((t[-1] - T / 2) / T))
    f = Path(sim.deck).parent / "tran.dat"
    if abs(t[-1] - (m * T + T / 2)) > 1e-6 * T:
        raise SimError(f"{f}: ends at {t[-1]:.6g} s, inside a clock period of {T:.6g} s (a truncated run)")
    n = m - first
    if n < 1:
        raise SimError(f"{f}: ends at {t[-1]:.6g} s: no whole clock period after the first {first}")
    w = (t >= first * T + T / 2) & (t <= (first + n) * T + T / 2)
    e_vdd = float(np.trapezoid(d["idd"][w], t[w]) * vdd / n)
    e_clk = float(np.trapezoid(d["iclk"][w] * d["v(clk)"][w], t[w]) / n)
    return dict(corner=list(corner), e_conv=e_vdd, p_fs=e_vdd * c["fs"], e_clk=e_clk,
                p_total_fs=(e_vdd + e_clk) * c["fs"])


# ---------------------------------------------------------------- input capacitance
CIN_CYC = 16
CIN_HARM = 3          # sine at fs * 3 / 16: coherent over 16 periods


def cin_calls(netlist, p, corner, vrd, amp=0.05, name="cin"):
    c = conditions()
    f = c["fs"] * CIN_HARM / CIN_CYC
    return functional_calls(netlist, p, corner, [0.0] * (CIN_CYC + 2), vrd=vrd, name=name,
                            sin_amp=amp, sin_freq=f, tstep="1p")


def cin_reduce(sim, corner, vrd) -> dict:
    """Differential input admittance at the sine's frequency from the currents into VIP and VIN
    over the last 16 periods: i_d = (i_VIP - i_VIN) / 2 against v_d = VIP - VIN; C_diff =
    Im(I_d / V_d) / w (per comparator; a node-to-ground C at each input gives C/2).  A run
    ending before those periods, or without the sine in v(vid): SimError."""
    c = conditions()
    T = 1 / c["fs"]
    f = c["fs"] * CIN_HARM / CIN_CYC
    d = vectors(sim, "tran", ("time", "v(vid)", "iip", "iin"), until=(2 + CIN_CYC) * T + T / 2)
    t = d["time"]
    w = (t >= 2 * T + T / 2) & (t <= (2 + CIN_CYC) * T + T / 2)
    tt = t[w]
    ph = np.exp(-2j * np.pi * f * tt)
    vd = d["v(vid)"][w]
    idf = (d["iip"][w] - d["iin"][w]) / 2
    V = np.trapezoid(vd * ph, tt)
    I = np.trapezoid(idf * ph, tt)
    if not abs(V) > 1e-3 * np.max(np.abs(vd)) * (tt[-1] - tt[0]) / 2:
        raise SimError(f"{Path(sim.deck).parent / 'tran.dat'}: no input sine at {f:.6g} Hz in v(vid)")
    y = I / V
    return dict(corner=list(corner), vrd=vrd, c_diff=float(y.imag / (2 * np.pi * f)), g_diff=float(y.real))


# ---------------------------------------------------------------- noise (LTV)
K = 1.380649e-23
NOISE_DEVS = ("M1", "M2", "M3", "M4")


def gamma_calls(p, corner, vgs=0.5, vds=0.6):
    mos, temp, vdd = corner
    return ("noise_adc_comp_dev.cir", tag("gamma", *corner),
            dict(corner=corner_lib(mos), temp=temp, w=f"{p.w_in:g}", l=f"{p.l_in:g}", ng=p.ng_in,
                 vgs=vgs, vds=vds, freq=1e9, freq2=1.1e9))


def gamma_reduce(sim, corner) -> float:
    """The input device's noise factor gamma = Sid / (4 k T gm) at the bench's first frequency;
    SimError when Sid or gm is missing, not finite or not positive."""
    sid = float(vectors(sim, "noise", ("sid",))["sid"][0])
    gm = float(vectors(sim, "op", ("gm",))["gm"][0])
    if not (sid > 0 and gm > 0):
        raise SimError(f"{Path(sim.deck).parent}: Sid = {sid:.6g} A^2/Hz, gm = {gm:.6g} S: both must be > 0")
    return sid / (4 * K * (corner[1] + 273.15) * gm)


def noise_calls(netlist, p, corner, name="ltv"):
    """A tran at a small input (+-0.1 mV) saving gm of the four input devices."""
    vecs = " ".join(f"@n.xdut.x{m.lower()}.nsg13_lv_nmos[gm]" for m in NOISE_DEVS)
    save = "save all " + vecs
    return functional_calls(netlist, p, corner, [1e-4, -1e-4] * 3, name=name, save=save,
                            extra=vecs, tstep="1p")


def noise_reduce(sim, corner, gamma) -> dict:
    """Input-referred noise by linear time-varying integration of the simulated evaluation phase
    (ngspice has no device noise in transient): from the rising edge to t_end, the time the
    latch has separated lp and ln by 50 mV, every input device integrates its drain thermal
    noise (one-sided 4kT gamma gm(t), gamma of the kit model from noise_adc_comp_dev.cir) on the
    fn/fp nodes, while the input integrates gm(t) vid:
        sigma^2 = sum_k int 2 k T gamma gm_k dt / (int (gm_VIP + gm_VIN)/2 dt)^2
    The latch's own noise is not included (it is divided by the first stage's gain).  sigma_n is
    nan (not measured) when an evaluation does not reach 50 mV or gamma is not a positive
    number; a missing vector or a run ending before the sixth period ends: SimError."""
    c = conditions()
    T = 1 / c["fs"]
    gvec = {m: f"@n.xdut.x{m.lower()}.nsg13_lv_nmos[gm]" for m in NOISE_DEVS}
    d = vectors(sim, "tran", ("time", "v(xdut.lp)", "v(xdut.ln)", *gvec.values()), until=6 * T)
    t = d["time"]
    kt = K * (corner[1] + 273.15)
    gms = {m: d[v] for m, v in gvec.items()}
    sig = []
    for i in range(2, 6):
        t0 = i * T + T / 2
        te = _cross(t, np.abs(d["v(xdut.lp)"] - d["v(xdut.ln)"]), 0.05, t0, t0 + T / 2)
        if te is None or not (gamma is not None and gamma > 0):
            sig.append(float("nan"))
            continue
        w = (t >= t0) & (t <= te)
        gsig = np.trapezoid((gms["M1"][w] + gms["M2"][w]) / 2, t[w])
        var = sum(np.trapezoid(2 * kt * gamma * np.abs(g[w]), t[w]) for g in gms.values())
        sig.append(float(np.sqrt(var) / gsig) if gsig > 0 else float("nan"))
    return dict(corner=list(corner), gamma=gamma, sigma_n=float(np.mean(sig)))


# ---------------------------------------------------------------- linearity yield
def linearity_yield(sigma_lsb: float, bits: int = 6, n: int = 100_000, seed: int = 1) -> float:
    """P(max |DNL| <= 0.5 and max |INL| <= 0.5 LSB, endpoint fit) of a flash converter whose
    2^B - 1 transition levels carry independent Gaussian errors of sigma_lsb (LSB)."""
    rng = np.random.default_rng(seed)
    m = 2 ** bits - 1
    ok = 0
    for k in range(0, n, 20_000):
        nn = min(20_000, n - k)
        tr = np.arange(1, m + 1) + rng.normal(0, sigma_lsb, (nn, m))
        step = (tr[:, -1] - tr[:, 0]) / (m - 1)
        dnl = np.diff(tr, axis=1) / step[:, None] - 1
        inl = (tr - (tr[:, :1] + np.arange(m) * step[:, None])) / step[:, None]
        ok += int(np.sum((np.abs(dnl).max(1) <= 0.5) & (np.abs(inl).max(1) <= 0.5)))
    return ok / n


def sigma_for_yield(target: float = 0.95, bits: int = 6) -> float:
    """Largest sigma (LSB) with linearity_yield >= target (bisection, common random numbers)."""
    lo, hi = 0.05, 0.2
    for _ in range(14):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if linearity_yield(mid, bits, 40_000) >= target else (lo, mid)
    return lo


# ---------------------------------------------------------------- the corner loop
# The long form's corners: the seven of spec/adc.yaml (typ; ss and ff at -40/125 C with -/+10 %
# supply; sf and fs at 27 C): every process, every temperature and both supply limits of the
# issue's grid appear, at the combinations the ADC's table checks.  The full 45-point grid (CORNERS)
# costs ~6x more: a corner's decision deck takes 10-25 min on one (shared) core; characterize(
# corners=CORNERS) runs it.
LONG_CORNERS = [TYP, ("mos_ss", -40, 1.08), ("mos_ss", 125, 1.08), ("mos_ff", -40, 1.32), ("mos_ff", 125, 1.32),
                ("mos_sf", 27, 1.2), ("mos_fs", 27, 1.2)]
FORMS = {
    # short: the typical corner and the slow corner (longest decision time: mos_ss, -40 C, 1.08 V)
    "short": dict(corners=[TYP, ("mos_ss", -40, 1.08)], mc_corners=[TYP], mc_runs=20, mc_chunk=10,
                  extremes=False, cin_all=False),
    # long: LONG_CORNERS; Monte Carlo (200 runs, fixed seed) at the typical corner and at the two
    # corners that bound the offset and the trim step: ss/-40 C/1.08 V (smallest trim step) and
    # ff/125 C/1.32 V (largest raw sigma); end slices and input capacitance at the typical corner
    "long": dict(corners=LONG_CORNERS, mc_corners=[TYP, ("mos_ss", -40, 1.08), ("mos_ff", 125, 1.32)],
                 mc_runs=200, mc_chunk=10, extremes=False, cin_all=False),
}
MC_SEED = 20261216


def run_all(calls: list[tuple], keys: list, resume: bool = False, workers: int | None = None):
    """Run the decks (bench, tag, params) in parallel on the cores this process may use.  Returns
    ({key: Sim} of the decks that finished, {key: error message} of those that failed); the
    callers stop on any failure (no figure is reported from a run that lost decks).  resume=True
    reuses a deck already run in build/sim/<tag>/ when its text (which names the netlist by its
    content hash) is the same and every file it writes is there: an interrupted run goes on where
    it stopped."""
    from concurrent.futures import ThreadPoolExecutor

    from ixla.sim.ngspice import BUILD as SIMBUILD

    def one(key, call):
        bench, tg, prm = call
        if resume:
            d = SIMBUILD / "sim" / tg
            deck = d / Path(bench).with_suffix(".cir").name
            text = render(bench, **prm)
            log = d / f"{deck.stem}.log"
            if deck.is_file() and log.is_file() and deck.read_text() == text and \
                    all((d / f).is_file() for f in promised_files(text)):
                return Sim(deck, log.read_text())
        return run_bench(bench, tg, **prm)

    sims, errors = {}, {}
    with ThreadPoolExecutor(max_workers=workers or jobs()) as ex:
        futs = {k: ex.submit(one, k, c) for k, c in zip(keys, calls)}
        for k, f in futs.items():
            try:
                sims[k] = f.result()
            except Exception as e:          # noqa: BLE001 - reported per deck in the results
                errors[k] = f"{type(e).__name__}: {e}"
    return sims, errors


def characterize(form: str = "short", p: comp.CompParams | None = None, netlist: Path | None = None,
                 out: Path | None = None, corners=None, resume: bool | None = None) -> dict:
    """Run every comparator bench over the form's corners and reduce them (JSON-able dict).  A
    deck that fails stops the run with one error naming it (nothing is written: no figure goes
    missing); resume (default: the long form) reuses identical decks already run (run_all), so a
    run started again goes on where the last one stopped."""
    import time
    t_start = time.time()
    resume = form == "long" if resume is None else resume
    if form not in FORMS:
        raise ValueError(f"form must be one of {sorted(FORMS)}, got {form!r}")
    f = dict(FORMS[form])
    if corners is not None:
        f["corners"] = corners
    p = p or comp.design()
    n = Path(netlist) if netlist else write_netlist(p)
    q = lsb()
    vtop = 0.5 * (1 - 2 / 64)
    calls, keys = [], []

    def add(key, call):
        keys.append(key)
        calls.append(call)

    func_vids = [q / 4, -q / 4, q / 4, -q / 4]
    for co in f["corners"]:
        add(("dec", co), decision_calls(n, p, co))
        add(("func", co, 0.0), functional_calls(n, p, co, func_vids, vrd=0.0))
        if f["extremes"] or co == TYP:
            # end slices, uncalibrated: +-1 LSB (their systematic shift, -1.6 % of vrd with the
            # 40 ohm taps, is up to 0.5 LSB and is calibrated out with the random offset)
            for v in (vtop, -vtop):
                add(("func", co, v), functional_calls(n, p, co, [v + 4 * x for x in func_vids], vrd=v))
        add(("kick", co), kick_calls(n, p, co, conditions()["rtap"]))
        add(("gamma", co), gamma_calls(p, co))
        add(("ltv", co), noise_calls(n, p, co))
        if f["cin_all"] or co == TYP:
            for v in (0.0, vtop):
                add(("cin", co, v), cin_calls(n, p, co, v))
    add(("kick800", TYP), kick_calls(n, p, TYP, 800.0))
    for co in f["mc_corners"]:
        for k in range(0, f["mc_runs"], f["mc_chunk"]):
            add(("mc", co, 0.0, k), offset_calls(n, p, co, f["mc_chunk"], MC_SEED + k))
    if f["extremes"]:                         # Monte Carlo at the top slice too
        for k in range(0, f["mc_runs"], f["mc_chunk"]):
            add(("mc", TYP, vtop, k), offset_calls(n, p, TYP, f["mc_chunk"], MC_SEED + k, vrd=vtop))
    # the decision decks first (the longest), then every other corner figure, then the Monte
    # Carlo sets in corner order (typical first): an interrupted run keeps whole corners
    order = sorted(range(len(keys)), key=lambda i: {"dec": 0, "mc": 2}.get(keys[i][0], 1))
    keys, calls = [keys[i] for i in order], [calls[i] for i in order]
    sims, errors = run_all(calls, keys, resume=resume)
    if errors:
        k, e = next(iter(errors.items()))
        raise RuntimeError(f"comparator {form} form: {len(errors)} of {len(calls)} decks failed, "
                           f"first {'/'.join(map(str, k))}: {e}")

    def red(k, fn, *args):
        return fn(sims[k], *args) if k in sims else None

    res = dict(form=form, cell=comp.cell_name(p), params=asdict(p), conditions=conditions(), lsb=q,
               corners={})
    for co in f["corners"]:
        key = f"{co[0]}/{co[1]}/{co[2]}"
        funcs = {}
        for k_, s in sims.items():
            if k_[0] == "func" and k_[1] == co:
                scale = 1 if k_[2] == 0.0 else 4
                rows = functional_reduce(s, co, [k_[2] + scale * x for x in func_vids])
                funcs[k_[2]] = all(r["bit"] == (1 if x > 0 else 0) and r["full_swing"]
                                   for r, x in zip(rows, func_vids))
        g = red(("gamma", co), gamma_reduce, co)
        r = dict(decision=red(("dec", co), decision_reduce, co),
                 functional={f"{v:+.4f}": ok for v, ok in funcs.items()},
                 power=red(("func", co, 0.0), power_reduce, co),
                 kick=red(("kick", co), kick_reduce, co, conditions()["rtap"]),
                 noise=red(("ltv", co), noise_reduce, co, g) if g is not None else None)
        cins = {f"{k_[2]:+.4f}": cin_reduce(s, co, k_[2])["c_diff"] for k_, s in sims.items()
                if k_[0] == "cin" and k_[1] == co}
        if cins:
            r["cin"] = cins
        res["corners"][key] = r
    res["kick_800"] = red(("kick800", TYP), kick_reduce, TYP, 800.0)
    mc = {}
    for k_, s in sims.items():
        if k_[0] != "mc":
            continue
        key = f"{k_[1][0]}/{k_[1][1]}/{k_[1][2]}@{k_[2]:+.4f}"
        o = offset_reduce(s)
        e = mc.setdefault(key, dict(raw=[], trimmed=[], codes=[]))
        for a in ("raw", "trimmed", "codes"):
            e[a] += o[a]
    for key, e in mc.items():
        raw, tr = np.array(e["raw"]), np.array(e["trimmed"])
        e.update(n=len(raw), seed=MC_SEED, sigma_raw=float(raw.std(ddof=1)), mean_raw=float(raw.mean()),
                 sigma_trim=float(tr.std(ddof=1)), mean_trim=float(tr.mean()),
                 max_code=int(max(abs(c) for c in e["codes"])),
                 code_range_sigma=float((2 ** p.trim_bits - 1) * _unit_estimate(e) / raw.std(ddof=1)),
                 shapiro_p_raw=_shapiro(raw), shapiro_p_trim=_shapiro(tr),
                 yield_trim=linearity_yield(float(tr.std(ddof=1)) / q, n=40_000))
    res["mc"] = mc
    res["digest"] = record_digest(p)
    res["run"] = dict(decks=len(calls), workers=jobs(), wall_s=round(time.time() - t_start, 1))
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(res, indent=1))
    return res


def _unit_estimate(e) -> float:
    """Trim step (V per code) estimated from the runs: raw offset against the code chosen."""
    c = np.array(e["codes"], float)
    raw = np.array(e["raw"])
    m = c != 0
    if m.sum() < 2:
        return float("nan")
    return float(-np.polyfit(c[m], raw[m], 1)[0])


def _shapiro(x) -> float:
    from scipy import stats
    return float(stats.shapiro(x).pvalue) if len(x) >= 3 else float("nan")


# ---------------------------------------------------------------- report
def _e(x, scale, fmt):
    return "–" if x is None or (isinstance(x, float) and not np.isfinite(x)) else format(x * scale, fmt)


def t_eval_needed(d: dict, q: float, p_target: float = 1e-6) -> float:
    """Evaluation time (after the rising edge) that brings the metastability error rate down to
    p_target, from the slowest decision (its distance from the effective threshold: the anchor
    of decision_reduce; results without one: the slowest decision at the smallest nominal input)
    along the steeper of tau / tau_in; nan when neither is measured."""
    if d.get("anchor"):
        a, t0 = d["anchor"]["dist"], d["anchor"]["t_latch"]
    else:
        small = {float(k): v for k, v in d["t_latch_small"].items()}
        a = min(small)
        t0 = small[a]
    taus = [x for x in (d["tau"], d["tau_in"]) if np.isfinite(x) and x > 0]
    if not taus:
        return float("nan")
    ttau = max(taus)
    dv = p_target * q / 2
    return float(t0 + ttau * np.log(a / dv))


def _row(key: str, r: dict, q: float) -> str:
    d, pw, k, n = r["decision"], r["power"], r["kick"], r["noise"]
    f = r["functional"]
    ext = [v for kk, v in f.items() if kk != "+0.0000"]
    cin = r.get("cin", {})
    na = "–"
    dec = (f"| {_e(d['t_latch_qlsb'], 1e12, '.0f')} | {_e(d['t_out_qlsb'], 1e12, '.0f')} | {_e(d['tau'], 1e12, '.1f')} "
           f"| {_e(d['p_meta'], 1, '.1e')} | {_e(t_eval_needed(d, q), 1e12, '.0f')} "
           f"| {d['wrong_small']}/{d.get('n_small', 40)} ") \
        if d else "| – " * 6
    pws = (f"| {pw['e_conv'] * 1e15:.0f} | {pw['p_fs'] * 1e6:.0f} | {pw['e_clk'] * 1e15:.1f} ") if pw else "| – " * 3
    kk_ = (f"| {k['vrp']['peak'] * 1e3:.2f} | {k['vrp']['at_sample'] * 1e6:.0f} | {k['vrp']['settle_0p1mV'] * 1e12:.0f} "
           f"| {k['vrp']['q_edge'] * 1e15:.1f} ") if k else "| – " * 4
    if "+0.0000" in f and d:
        q_ok = "ok" if f["+0.0000"] and d["correct_qlsb"] else "FAIL"
    else:
        q_ok = "–"
    return (f"| {key} | {q_ok} | {('ok' if all(ext) else 'FAIL') if ext else na} {dec}{pws}{kk_}"
            f"| {_e(n['sigma_n'], 1e6, '.0f') if n else na} "
            f"| {' / '.join(f'{v * 1e15:.1f}' for v in cin.values()) if cin else na} |")


def report_md(res: dict) -> str:
    """Markdown tables of a characterize() result: one row per corner, the Monte Carlo sets."""
    q = res["lsb"]
    c = res["conditions"]
    lines = [f"Cell `{res['cell']}`, form `{res['form']}`, fs = {c['fs'] / 1e6:g} MS/s, "
             f"VCM = {c['vcm']} V, taps through {c['rtap']:g} Ω, "
             f"{c['cload'] * 1e15:g} fF on each output; LSB (B = 6) = {q * 1e3:.2f} mV.", "",
             "| corner (MOS/°C/V) | ±¼ LSB | end slices ±1 LSB | t_latch ¼ LSB (ps) | t_out ¼ LSB (ps) | τ (ps) "
             "| P_meta /sample | t_eval for 1e-6 (ps) | wrong small | E/conv (fJ) | P @ fs (µW) | E_clk (fJ) "
             "| kick peak (mV) | kick @ sample (µV) | kick settle 0.1 mV (ps) | Q_kick (fC) | noise σ (µV) "
             "| C_in diff (fF) at 0 / top slice |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [_row(key, r, q) for key, r in res["corners"].items()]
    k8 = res.get("kick_800")
    if k8:
        lines += ["", f"Kickback with an {k8['rtap']:g} Ω tap (typ): peak {k8['vrp']['peak'] * 1e3:.1f} mV, "
                      f"{k8['vrp']['at_sample'] * 1e3:.2f} mV left at the sampling edge, "
                      f"{k8['vrp']['q_edge'] * 1e15:.1f} fC per edge."]
    lines += ["", "| Monte Carlo (corner @ vrd) | runs | σ raw (mV) | mean raw (mV) | Shapiro p raw | σ trimmed (mV) "
                  "| mean trimmed (mV) | Shapiro p trimmed | largest |code| | trim range / σ raw | σ trimmed (LSB) | linearity yield |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, m in res["mc"].items():
        lines.append(f"| {key} | {m['n']} | {m['sigma_raw'] * 1e3:.2f} | {m['mean_raw'] * 1e3:.2f} | {m['shapiro_p_raw']:.2f} "
                     f"| {m['sigma_trim'] * 1e3:.2f} | {m['mean_trim'] * 1e3:.2f} | {m['shapiro_p_trim']:.2f} "
                     f"| {m['max_code']} | {m['code_range_sigma']:.1f} | {m['sigma_trim'] / q:.3f} | {m['yield_trim'] * 100:.1f} % |")
    if res.get("errors"):
        lines += ["", "Decks that failed (their figures are missing above):", ""]
        lines += [f"- `{k}`: {v[:200]}" for k, v in res["errors"].items()]
    return "\n".join(lines) + "\n"


# the rest of the converter's power at its worst corner (docs/adc_hand_analysis.md: ladder 4.8 mW
# at res_bcs/-40 C, encoder 0.45 mW, clock distribution 0.8 mW): the comparators' share of the
# 20 mW row is what is left, over 2^B - 1 = 63 comparators
OTHER_POWER_W = 6.05e-3
ADC_POWER_W = 20e-3
N_COMP = 63


def summary(res: dict) -> dict:
    """Worst case over the corners of each datasheet figure, with the corner it occurs at, and
    the leaf's figures held against the limits they serve (spec/adc.yaml rows, comparator.yaml
    limits): {figure: dict(value, corner, limit, ok, missing)}; limit None = reported, no limit.
    A figure missing or not finite at a corner that measures it (every corner; the input
    capacitance at the typical one unless the form measures it everywhere; every Monte Carlo
    set) is not measured: value None, missing = those corners, ok False, whatever its limit."""
    q = res["lsb"]
    T = 1 / res["conditions"]["fs"]
    lim = comp.design_data()["limits"]
    spec_rows = {r["id"]: r for r in _spec_rows()}

    def worst(get, best=max, over=None, need=None):
        over = res["corners"] if over is None else over
        need = list(over) if need is None else list(need)
        vals = [(float(get(r)), k) for k, r in over.items() if _has(get, r)]
        have = {k for _, k in vals}
        missing = [k for k in need if k not in have] or ([] if vals else ["any corner"])
        if missing:
            return None, "not measured at " + ", ".join(missing), missing
        v, k = best(vals)
        return v, (k if len(vals) == len(over) else f"{k} (of {len(vals)} corners measured)"), []

    out = {}

    def put(name, vc, limit=None, unit="", scale=1.0, kind="max", note="", strict=False):
        v, corner, missing = vc
        if missing:
            ok = False
        elif limit is None:
            ok = None
        elif kind == "max":
            ok = v < limit if strict else v <= limit
        else:
            ok = v >= limit
        out[name] = dict(value=v, corner=corner, limit=limit, ok=ok, unit=unit, scale=scale, kind=kind, note=note,
                         missing=missing)

    mcs = res.get("mc") or {}
    put("sigma_raw", worst(lambda m: m["sigma_raw"], max, mcs), lim["sigma_raw"], "mV", 1e3)
    put("sigma_trim", worst(lambda m: m["sigma_trim"], max, mcs), lim["sigma_trim"], "mV", 1e3)
    put("trim_range_sigma", worst(lambda m: m["code_range_sigma"], min, mcs), 4.0, "σ raw", 1, "min")
    put("lin_yield", worst(lambda m: m["yield_trim"], min, mcs), spec_rows["lin_yield"]["limit"] / 100,
        "%", 100, "min", "63 comparators, comparator's share only")
    put("shapiro_p", worst(lambda m: np.min([m["shapiro_p_raw"], m["shapiro_p_trim"]]), min, mcs), None, "", 1,
        "min", "smallest, raw or calibrated")
    put("functional",
        worst(lambda r: int(not (_bool(r["functional"]["+0.0000"]) and _bool(r["decision"]["correct_qlsb"])))),
        0, "", 1, note="1 = a corner fails to decide ±¼ LSB at full swing")
    put("t_out", worst(lambda r: r["decision"]["t_out_qlsb"]), T / 2, "ps", 1e12, note="output valid ≤ T/2 after the edge")
    put("tau", worst(lambda r: r["decision"]["tau"]), None, "ps", 1e12)
    put("p_meta", worst(lambda r: r["decision"]["p_meta"]), spec_rows["p_meta"]["limit"], "per sample", 1)
    put("noise", worst(lambda r: r["noise"]["sigma_n"]), None, "µV", 1e6)
    budget = (ADC_POWER_W - OTHER_POWER_W) / N_COMP
    put("power", worst(lambda r: r["power"]["p_total_fs"]), budget, "µW", 1e6,
        note=f"supply + clock at fs; share of the {ADC_POWER_W * 1e3:g} mW row: "
             f"({ADC_POWER_W * 1e3:g} − {OTHER_POWER_W * 1e3:g} mW others) / {N_COMP}")
    put("e_conv", worst(lambda r: r["power"]["e_conv"]), None, "fJ", 1e15)
    put("kick_peak", worst(lambda r: r["kick"]["vrp"]["peak"]), None, "mV", 1e3)
    put("kick_at_sample", worst(lambda r: r["kick"]["vrp"]["at_sample"]), None, "µV", 1e6,
        note="left at the next sampling edge")
    put("kick_settle", worst(lambda r: r["kick"]["vrp"]["settle_0p1mV"]), T / 2, "ps", 1e12,
        note="tap back within 0.1 mV after a clock edge, < T/2 (T/2 = not settled before the next edge)", strict=True)
    put("q_kick", worst(lambda r: r["kick"]["vrp"]["q_edge"]), None, "fC", 1e15)
    cin_lim = spec_rows["cin"]["limit"] * 1e-12 / N_COMP
    cin_at = None if FORMS.get(res.get("form"), {}).get("cin_all") else [f"{TYP[0]}/{TYP[1]}/{TYP[2]}"]
    put("cin", worst(lambda r: np.max(list(r["cin"].values())), need=cin_at), cin_lim, "fF", 1e15,
        note=f"per comparator; the 2 pF row over {N_COMP}")
    return out


def _has(get, r) -> bool:
    """Whether get(r) is there and a finite number (not None, nan, inf, a string or a container)."""
    try:
        v = get(r)
        return v is not None and not isinstance(v, (str, bytes)) and bool(np.isfinite(float(v)))
    except (KeyError, IndexError, TypeError, ValueError, AttributeError):
        return False


def _bool(x) -> bool:
    """x when it is a verdict (True/False); anything else (None, nan, a number) is not one."""
    if isinstance(x, (bool, np.bool_)):
        return bool(x)
    raise TypeError(f"not a verdict: {x!r}")


def _spec_rows() -> list:
    import yaml
    from ixla import ROOT
    return yaml.safe_load((ROOT / "spec" / "adc.yaml").read_text())["rows"]


LABELS = {"sigma_raw": "offset σ, raw", "sigma_trim": "offset σ, calibrated", "trim_range_sigma": "trim range over the raw σ",
          "lin_yield": "linearity yield (calibrated σ)", "shapiro_p": "normality (Shapiro-Wilk p)",
          "functional": "±¼ LSB decisions", "t_out": "decision + output time, ¼ LSB",
          "tau": "regeneration τ", "p_meta": "metastability error rate at 500 MS/s", "noise": "input-referred noise σ",
          "power": "power at fs", "e_conv": "energy per conversion (supply)", "kick_peak": "kickback peak on the tap",
          "kick_at_sample": "kickback at the sampling edge", "kick_settle": "kickback settling",
          "q_kick": "kickback charge per edge", "cin": "input capacitance, differential"}


def summary_md(res: dict) -> str:
    """(worst-case table: figure, worst value, where, limit, met; [lines of what is not met])."""
    s = summary(res)
    lines = ["| figure | worst | at | limit | met |", "|---|---|---|---|---|"]
    fails = []
    for k, e in s.items():
        v = "not measured" if e["value"] is None else f"{e['value'] * e['scale']:.3g} {e['unit']}"
        lim = "–" if e["limit"] is None else f"{'≤' if e['kind'] == 'max' else '≥'} {e['limit'] * e['scale']:.3g} {e['unit']}"
        met = {None: "–", True: "yes", False: "**no**"}[e["ok"]]
        lines.append(f"| {LABELS[k]}{' (' + e['note'] + ')' if e['note'] else ''} | {v} | {e['corner'] or '–'} | {lim} | {met} |")
        if e.get("missing"):
            fails.append(f"- {LABELS[k]}: not measured at {', '.join(e['missing'])}")
        elif e["ok"] is False or e["value"] is None:
            fails.append(f"- {LABELS[k]}: {v} at {e['corner']} against {lim}")
    return "\n".join(lines) + "\n", fails


def write_doc(res: dict, md: Path) -> Path:
    """Replace the generated parts of docs/adc_comparator.md (between the `<!-- results -->` and
    `<!-- unmet -->` markers and their `<!-- /... -->` ends) from a characterize() result."""
    md = Path(md)
    text = md.read_text()
    table, fails = summary_md(res)
    run = res.get("run", {})
    how = f"{run.get('decks', '?')} decks, every one finished"
    head = (f"Generated by `python -m ixla.blocks.adc.comp_benches doc` from `build/results/adc_comp_{res['form']}.json` "
            f"({len(res['corners'])} corners; {how}).\n\n"
            f"Worst case over the corners:\n\n{table}\nEvery corner:\n\n")
    parts = {"results": head + report_md(res),
             "unmet": "Figures of the long form outside their limits:\n\n" + ("\n".join(fails) if fails else "none") + "\n"}
    for name, body in parts.items():
        a, b = f"<!-- {name} -->", f"<!-- /{name} -->"
        if a not in text or b not in text:
            raise ValueError(f"{md}: markers {a} ... {b} missing")
        i, j = text.index(a) + len(a), text.index(b)
        text = text[:i] + "\n" + body + text[j:]
    md.write_text(text)
    return md


def plot_hist(res: dict, png: Path, key: str | None = None) -> Path | None:
    """Histogram of the raw and the calibrated offset (the typical corner's Monte Carlo) with the
    Gaussian of the same mean and sigma, and the Shapiro-Wilk p-value."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    key = key or next((k for k in res["mc"] if k.startswith("mos_tt/27/1.2@+0.0")), next(iter(res["mc"]), None))
    if key is None:
        return None
    m = res["mc"][key]
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.8))
    for ax, what, col in ((axs[0], "raw", "tab:blue"), (axs[1], "trimmed", "tab:green")):
        x = np.array(m[what]) * 1e3
        mu, sd = x.mean(), x.std(ddof=1)
        ax.hist(x, bins=max(8, len(x) // 8), density=True, color=col, alpha=0.6, edgecolor="k")
        g = np.linspace(mu - 4 * sd, mu + 4 * sd, 200)
        ax.plot(g, np.exp(-0.5 * ((g - mu) / sd) ** 2) / (sd * np.sqrt(2 * np.pi)), "k-")
        ax.set_xlabel(f"{what} input-referred offset (mV)")
        ax.set_title(f"{what}: σ = {sd:.2f} mV, mean {mu:.2f} mV, n = {len(x)}\n"
                     f"Shapiro-Wilk p = {m['shapiro_p_' + ('raw' if what == 'raw' else 'trim')]:.2f}", fontsize=9)
    fig.suptitle(f"{res['cell']}: Monte Carlo offset at {key} (kit mismatch libraries, seed {MC_SEED})", fontsize=10)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    """python -m ixla.blocks.adc.comp_benches short|long|doc [JSON]: short/long run the benches and
    write build/results/adc_comp_<form>.json; long then regenerates the histogram
    docs/img/adc_comp_offset_hist.png and the tables of docs/adc_comparator.md from it, which `doc`
    does alone from an existing JSON (default: the long form's)."""
    import sys
    from ixla import ROOT
    a = sys.argv[1:] if argv is None else argv
    form = a[0] if a else "short"
    if form not in (*FORMS, "doc"):
        print("usage: python -m ixla.blocks.adc.comp_benches short|long|doc [JSON]", file=sys.stderr)
        return 2
    if form == "doc":
        src = Path(a[1]) if len(a) > 1 else BUILD / "results" / "adc_comp_long.json"
        if not src.is_file():
            print(f"error: {src} missing: run `python -m ixla.blocks.adc.comp_benches long` first", file=sys.stderr)
            return 2
        res = json.loads(src.read_text())
    else:
        res = characterize(form, out=BUILD / "results" / f"adc_comp_{form}.json")
    if form != "short":
        plot_hist(res, ROOT / "docs" / "img" / "adc_comp_offset_hist.png")
        print(write_doc(res, ROOT / "docs" / "adc_comparator.md"))
    print(report_md(res))
    print(summary_md(res)[0])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
