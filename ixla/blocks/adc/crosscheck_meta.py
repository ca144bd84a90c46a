"""Cross-check of the converter's metastability error rate (spec row p_meta) by a direct count.

Primary (what the datasheet reports): the comparator's decision deck (comp_benches.decision_calls /
decision_reduce, long form, recorded in converter.yaml's comp_record) gives the regeneration time
constant tau (growth of |lp - ln| on the decisions nearest the threshold), tau_in (slope of the
decision time against ln 1/|vid - th|, th the threshold after each previous sign, fitted from the
twelve small-input decisions) and dv_meta, the input still unresolved at the end of the
evaluation phase (T/2 after the rising edge), extrapolated from the slowest decision along the
larger of the two; adc_benches.p_meta_of carries dv_meta on to the converter's sampling instant
T - t_su at that tau (the SR latch taken to regenerate like the latch) and reports
p_meta = 2 dv / LSB per sample (input uniform over the full scale).

Second method (this module): count the undecided comparisons directly.  One transient of
benches/tran_adc_comp_meta.cir holds `n` independent copies of the same comparator netlist
(comp.spice(comp.design()), the one comp_record's digest names) in copies of the primary's bench;
copy j sees a large input (+-20 mV, comp_benches.BIG) in the first clock period and then its grid
input in the second, exactly as the primary's decision deck does.  The grid is uniform (step h)
about the threshold, in the frame of a +20 mV previous input: point u_j is applied as s_j u_j after
s_j 20 mV with s_j = +1, -1 alternating (the previous decision shifts the threshold by the same
amount the other way after the other sign, so the pooled points form one grid of step h in that
frame, and either sign is exercised as in the primary).  A comparison is undecided at time t
(after the 50 % point of CLK's rising edge, the primary's origin) while |lp - ln| < VDD/2 (the
primary's decision criterion).  N(t) undecided points on a step-h grid cover an input window
N h wide: W(t) = N h / 2 is the half-width of the unresolved input window -- the quantity whose
value at T/2 the primary calls dv_meta.  Read from the order statistics of the n decision
times: just before the k-th latest decision, k points are undecided, and the window edge sits on
a grid point, so W(t_(k)) = (k - 1/2) h / 2.

Three comparisons (all `ratio` pairs, ixla.check.crosscheck):
  (1) the window W at two observation times t1 = t_(K_HI), t2 = t_(k_lo) with k_lo the larger of
      K_LO and N(T/2) + 1 (t2 inside the evaluation phase), and at T/2 when it still holds >= K_LO
      points, against the primary's law evaluated there:
      W_p(t) = (p_meta LSB / 2) exp((t_s - t)/tau_p), t_s = T - T_SU, from the primary's p_meta and
      tau (this is dv_meta exp((T/2 - t)/tau_p): a factor in p_meta shows here unchanged);
  (2) tau from the count, (t2 - t1) / ln(W(t1)/W(t2)), against the primary's tau;
  (3) p_meta recomputed here from the counted window at the latest countable time t_a (T/2 when
      countable, else t2) carried to t_s at the counted tau: 2 W(t_a) exp(-(t_s - t_a)/tau_c)/LSB,
      with a tolerance from the count's own tau uncertainty over (t_s - t_a)/tau_c time constants.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import comp_benches as CB
from ixla.blocks.adc import comparator as comp
from ixla.check.crosscheck import Pair
from ixla.sim.ngspice import SimError

BENCH = "tran_adc_comp_meta.cir"
# The grid of each corner in the frame of a +20 mV previous input: centre (V, where the threshold
# lies after it: -6.0 uV at typ, -157 uV at ss_cold, found by a scan of this bench), step h (V),
# points n.  h puts W(t) >= K_LO steps late in the evaluation phase (typ) and at its end
# (ss_cold); n - K_HI points are margin for the threshold to move (count_reduce checks that the
# K_HI latest decisions lie inside the grid and form one run per previous sign).
GRIDS = {
    "typ": dict(centre=-6.0e-6, step=0.2e-6, n=44),
    "ss_cold": dict(centre=-157e-6, step=4.0e-6, n=44),
}
K_HI, K_LO = 36, 10          # the counts at the two observation times t1, t2
T_SU = 0.1e-9                # the converter samples the SR output t_su before the next rising edge
# the primary decision deck's tolerances (comp_benches.TIGHT) but abstol 1e-12 A for 1e-15 A: with
# 44 copies at 1e-15 the operating point (leakage-set tail nodes in reset) needs source stepping,
# which the runner refuses; at 1e-12 Newton converges alone, and on a 48-copy typ grid the
# decision times move by < 0.4 ps (window 0.2 uV steps: threshold by one step) and tau by 0.6 %
OPTIONS = ".options reltol=1e-5 abstol=1e-12 vntol=1e-9"
TMAX = "5p"                  # largest time step: decision times within 1 ps of a 2 ps run (typ)
DT_DECISION = 0.5e-12        # s, accuracy of one decision time (5 ps vs 2 ps maximum step)
# tolerance of (1) and (2): below sqrt(2), so that a factor 2 either way in the primary's p_meta or
# tau leaves the pair out of tolerance from any baseline inside it
TOL_WINDOW = 1.4
TOL_TAU = 1.35


def corner_tuple(corner: str) -> tuple:
    """Spec corner (spec/adc.yaml) -> the comparator benches' (mos lib, temperature, supply)."""
    k = ab.corner_of(corner)
    return (k["mos"], int(k["temp"]), float(k["vdd"]))


def grid(corner: str) -> dict:
    """The grid of `corner`: u (V, frame of a +20 mV previous input), sign of the previous input
    s, applied input v = s u, previous input s * BIG."""
    g = GRIDS[corner]
    j = np.arange(g["n"])
    u = g["centre"] + (j - (g["n"] - 1) / 2) * g["step"]
    s = np.where(j % 2 == 0, 1.0, -1.0)
    return dict(u=u, s=s, v=s * u, prev=s * CB.BIG, step=g["step"], n=g["n"])


def meta_call(corner: str, netlist: Path | None = None, name: str = "meta") -> tuple:
    """(bench, tag, params) of the count's deck at a spec corner."""
    p = comp.design()
    n = Path(netlist) if netlist else CB.write_netlist(p)
    co = corner_tuple(corner)
    c = CB.conditions()
    T = 1 / c["fs"]
    g = grid(corner)
    prm = CB.base_params(n, p, co)
    prm.pop("trim_code")
    ins, vecs = [], []
    for k, (v, pv) in enumerate(zip(g["v"], g["prev"])):
        def pwl(sgn):
            a, b = c["vcm"] + sgn * pv / 2, c["vcm"] + sgn * v / 2
            return f"pwl(0 {a:.15g} {T - 1e-12:.6g} {a:.15g} {T:.6g} {b:.15g})"
        ins += [f"* copy {k}: {pv * 1e3:+g} mV, then {v * 1e6:+.4f} uV",
                f"Vip{k} vip{k} 0 {pwl(+1)}", f"Vin{k} vin{k} 0 {pwl(-1)}",
                f"Rtp{k} tp vrp{k} {c['rtap']:g}", f"Rtn{k} tn vrn{k} {c['rtap']:g}",
                f"X{k} vip{k} vin{k} vrp{k} vrn{k} clk {prm['trim_nets']} outp{k} outn{k} vdd vss {prm['cell']}",
                f"Clp{k} outp{k} 0 {prm['cload']}", f"Cln{k} outn{k} 0 {prm['cload']}"]
        vecs += [f"v(x{k}.lp)", f"v(x{k}.ln)", f"v(outp{k})", f"v(outn{k})"]
    prm.update(ncomp=g["n"], tclk=f"{T:.6g}", options=OPTIONS, insts="\n".join(ins), tstep="5p",
               tstop=f"{2 * T + 20e-12:.6g}", tmax=TMAX, vecs=" ".join(vecs))
    return (BENCH, CB.tag("xmeta", name, *co), prm)


def count_reduce(sim, corner: str) -> dict:
    """Decision time of every comparison of the second period (CLK 50 % to |lp - ln| = VDD/2, inf
    when still undecided at the end of the evaluation phase T/2) and the window counts: W at the
    K_HI-th and K_LO-th latest decisions (t1, t2), the count N_end and window at T/2, the counted
    tau, and whether the slow points lie inside the grid (one run per previous sign, not at its
    ends).  A missing or garbled vector, no rising CLK edge in the second period or a run ending
    before its evaluation phase does: SimError, one line naming the file."""
    c = CB.conditions()
    T = 1 / c["fs"]
    vdd = corner_tuple(corner)[2]
    g = grid(corner)
    d = CB.vectors(sim, "meta", ["time", "v(clk)"] + [f"v(x{k}.{n})" for k in range(g["n"]) for n in ("lp", "ln")])
    t = d["time"]
    tc = CB._cross(t, d["v(clk)"], vdd / 2, 1.25 * T, 2 * T)
    f = Path(sim.deck).parent / "meta.dat"
    if tc is None:
        raise SimError(f"{f}: no rising CLK edge in the second clock period")
    te = tc + T / 2
    if t[-1] < te:
        raise SimError(f"{f}: ends at {t[-1]:.6g} s, before the evaluation phase does at {te:.6g} s (a truncated run)")
    m = (t >= tc) & (t <= te)
    tt = t[m]
    td = np.full(g["n"], np.inf)
    for k in range(g["n"]):
        y = np.abs(d[f"v(x{k}.lp)"][m] - d[f"v(x{k}.ln)"][m]) - vdd / 2
        i = np.where(y >= 0)[0]
        if len(i) and i[0] > 0:
            i = i[0]
            td[k] = float(tt[i - 1] - y[i - 1] * (tt[i] - tt[i - 1]) / (y[i] - y[i - 1]) - tc)
        elif len(i):
            td[k] = 0.0
    h = g["step"]
    order = np.argsort(-td, kind="stable")            # latest first (inf first)
    ts = td[order]

    def t_k(k):                                        # time just before which k points are undecided
        return float(ts[k - 1])

    n_end = int(np.sum(td > T / 2))
    k_lo = max(K_LO, n_end + 1)                       # t2 inside the evaluation phase
    t1 = t_k(K_HI)
    # K_HI or more points still undecided at T/2: no second observation time (not measured)
    t2 = t_k(k_lo) if k_lo < K_HI else float("nan")
    w1, w2 = (K_HI - 0.5) * h / 2, (k_lo - 0.5) * h / 2
    tau = (t2 - t1) / math.log(w1 / w2) if np.isfinite(t1) and np.isfinite(t2) and t2 > t1 else float("nan")
    # method checks: per previous sign the K_HI slowest points are contiguous on the grid and
    # leave at least one decided point at each end (the window lies inside the grid)
    slow = set(order[:K_HI].tolist())
    inside = True
    for sgn in (1.0, -1.0):
        idx = [j for j in range(g["n"]) if g["s"][j] == sgn]
        flags = [j in slow for j in idx]
        runs = sum(1 for a, b in zip([False] + flags, flags) if b and not a)
        inside &= runs <= 1 and not flags[0] and not flags[-1]
    # points still undecided just before t1 and t2, per previous sign (each sign's points form a
    # grid of step 2h: about half of the count each when the pooled grid is one of step h)
    split = {lab: [int(np.sum((td >= tk) & (g["s"] == sg))) for sg in (1.0, -1.0)]
             for lab, tk in (("t1", t1), ("t2", t2))}
    lsig = np.array([np.sign(d[f"v(x{k}.lp)"][m][-1] - d[f"v(x{k}.ln)"][m][-1]) for k in range(g["n"])])
    u_star = _threshold(g["u"], lsig * g["s"])
    return dict(corner=corner, step=h, n=g["n"], t_dec=td.tolist(), u=g["u"].tolist(), s=g["s"].tolist(),
                t1=t1, t2=t2, w1=w1, w2=w2, k_hi=K_HI, k_lo=k_lo, tau=tau, n_end=n_end, t_end=T / 2,
                w_end=n_end * h / 2, inside=bool(inside), threshold=u_star, split=split,
                tau_fit=_tau_fit(ts, h, k_lo), T=T)


def _threshold(u, dec_plus_frame) -> float:
    """The threshold in the +20 mV frame: where the decision (in that frame) changes sign."""
    order = np.argsort(u)
    u, dsg = np.asarray(u)[order], np.asarray(dec_plus_frame)[order]
    ch = np.where(np.diff(dsg) != 0)[0]
    return float((u[ch[0]] + u[ch[0] + 1]) / 2) if len(ch) else float("nan")


def _tau_fit(ts, h, k_lo) -> float:
    """Least-squares tau over every order statistic between k_lo and K_HI (for information)."""
    k = np.arange(k_lo, K_HI + 1)
    if len(k) < 2:
        return float("nan")
    tk = ts[k - 1]
    if not np.all(np.isfinite(tk)):
        return float("nan")
    return float(-1 / np.polyfit(tk, np.log((k - 0.5) * h / 2), 1)[0])


def tau_uncertainty(cnt: dict) -> float:
    """Relative uncertainty of the counted tau: the window edge within half a grid step at each
    count (+-0.5/(k - 1/2) in ln W) and each decision time within DT_DECISION, over ln(W1/W2)
    and t2 - t1; nan without two distinct observation times."""
    if not (cnt["t2"] > cnt["t1"] and cnt["w1"] > cnt["w2"]):
        return float("nan")
    lr = math.log(cnt["w1"] / cnt["w2"])
    dq = (0.5 / (cnt["k_hi"] - 0.5) + 0.5 / (cnt["k_lo"] - 0.5)) / lr
    dt = 2 * DT_DECISION / (cnt["t2"] - cnt["t1"])
    return dq + dt


def p_meta_count(cnt: dict, b: int = 6) -> dict:
    """p_meta per sample from the count alone (not p_meta_of): the window at the latest countable
    time t_a (T/2 when N_end >= K_LO points are still undecided there, else t2), carried to the
    converter's sampling instant t_s = T - T_SU at the counted tau, 2 W(t_s) / LSB; and its
    tolerance, a ratio: exp(n_tau * dtau) for n_tau = (t_s - t_a)/tau time constants at the
    counted tau's relative uncertainty dtau, times (1 + 1/k_a) for the count at t_a.  Without a
    counted tau (nan: the count did not decide K_HI points) p_meta and tol are nan: not measured."""
    T = cnt["T"]
    ts = T - T_SU
    if cnt["n_end"] >= K_LO:
        ta, wa, ka = cnt["t_end"], cnt["w_end"], cnt["n_end"]
    else:
        ta, wa, ka = cnt["t2"], cnt["w2"], cnt["k_lo"] - 0.5
    tau = cnt["tau"]
    if not (np.isfinite(tau) and tau > 0):
        nan = float("nan")
        return dict(p_meta=nan, t_a=ta, w_a=wa, n_tau=nan, dtau=nan, tol=nan, t_s=ts)
    n_tau = (ts - ta) / tau
    p = min(1.0, 2 * wa * math.exp(-n_tau) / ab.lsb(b))
    dtau = tau_uncertainty(cnt)
    tol = math.exp(n_tau * dtau) * (1 + 1 / ka)
    return dict(p_meta=p, t_a=ta, w_a=wa, n_tau=n_tau, dtau=dtau, tol=tol, t_s=ts)


def primary_window(pm: dict, t: float, b: int = 6) -> float:
    """The primary's law of the unresolved window at time t after the rising edge, from its
    p_meta and tau (adc_benches.p_meta_of's output): W_p(t) = (p_meta LSB / 2) exp((t_s - t)/tau)."""
    T = 1 / CB.conditions()["fs"]
    tau = pm["tau"]
    if not (tau and np.isfinite(tau)) or not pm["p_meta"] > 0:
        return float("nan")
    return pm["p_meta"] * ab.lsb(b) / 2 * math.exp((T - T_SU - t) / tau)


def pairs(pm: dict, cnt: dict, corner: str, b: int = 6) -> list[Pair]:
    """The cross-check pairs at one corner: pm = the primary's figures (adc_benches.p_meta(corner):
    p_meta, tau), cnt = count_reduce of the count at that corner."""
    out = []
    why_w = (f"ratio {TOL_WINDOW}: the count's window edge within half a grid step at >= {K_LO} points "
             f"(<= 5 %), decision times within {DT_DECISION * 1e12:g} ps (<= 2 % at tau >= 30 ps), the "
             f"primary's straight line ln W(t) over the few tens of ps between its anchor and t; "
             f"below sqrt(2) so that a factor 2 in p_meta or dv_meta either way fails")
    obs = [("t1", cnt["t1"], cnt["w1"]), ("t2", cnt["t2"], cnt["w2"])]
    if cnt["n_end"] >= K_LO:
        obs.append(("T/2", cnt["t_end"], cnt["w_end"]))
    for lab, t, w in obs:
        out.append(Pair(f"p_meta.window@{lab}", corner, primary_window(pm, t, b), w, TOL_WINDOW, "ratio", "V",
                        why_w, extra=dict(t=t, count=round(2 * w / cnt["step"], 1), step=cnt["step"])))
    out.append(Pair("p_meta.tau", corner, pm["tau"], cnt["tau"], TOL_TAU, "ratio", "s",
                    f"ratio {TOL_TAU}: the count's tau to {100 * tau_uncertainty(cnt):.0f} % (window edges "
                    f"and decision times), and the primary's tau is the larger of the latch's growth "
                    f"rate (2..60 mV of |lp - ln|) and the slope against the fitted threshold, the "
                    f"count the slope of the counted window (a few % apart); below sqrt(2): tau x2 or "
                    f"/2 fails",
                    extra=dict(tau_fit=cnt["tau_fit"], t1=cnt["t1"], t2=cnt["t2"])))
    pc = p_meta_count(cnt, b)
    tol = max(pc["tol"], 1.05) if np.isfinite(pc["tol"]) else 1.05      # nan p_meta: missing, never agrees
    out.append(Pair("p_meta", corner, pm["p_meta"], pc["p_meta"], tol, "ratio", "per sample",
                    f"ratio {pc['tol']:.3g}: the counted window at t = {pc['t_a'] * 1e12:.0f} ps carried "
                    f"{pc['n_tau']:.1f} counted tau to the sampling instant, tau known to "
                    f"{100 * pc['dtau']:.1f} % -> exp({pc['n_tau']:.1f} x {pc['dtau']:.3f}); the SR latch "
                    f"taken to regenerate at the latch's tau as in the primary (not counted)",
                    extra=pc))
    return out


def run(corners, netlist: Path | None = None, name: str = "meta") -> dict:
    """The count's decks at `corners` (spec corner names), in parallel; {corner: count_reduce}."""
    from ixla.sim.ngspice import run_many
    calls = [meta_call(co, netlist, name) for co in corners]
    sims = run_many(calls)
    return {co: count_reduce(s, co) for co, s in zip(corners, sims)}
