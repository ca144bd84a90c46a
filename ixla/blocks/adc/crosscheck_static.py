"""The converter's static figures measured a second way: a slow-ramp code histogram (issue 21).

The primary (ixla.blocks.adc.adc_benches: static_call / static_reduce / linearity) finds every
comparator's threshold by bisection on the slice array and takes DNL and INL (endpoint fit) from
the differences of those thresholds.  This module measures the same figures as a converter test
bench does on silicon, from the output codes of a slow ramp (`measure`):

  stimulus   a linear ramp over the measured full scale plus OVER fitted LSBs each side, `hits`
             samples per fitted LSB (the average number of hits per code; 16 in the short form),
             one sample per clock period at fs; each sample decided by every comparator of the
             same slice array (tran_adc_ramp.cir: both ladders, every comparator with the
             calibrated trim code the primary found, reset, then one evaluation of T/2 at fs and
             the decision read at its end: the clock rate of the sample-rate row);
  codes      every sample's 63 decisions (thermometer) through the converter's own encoder logic
             (encoder.code: majority-vote bubble correction, Gray, binary): the code it registers;
  reducer    code density -> code widths -> DNL and INL (endpoint fit: the inner codes' mean
             count is the LSB), missing codes (inner codes without a hit), distinct codes ->
             resolution (log2), and the sample rate (fs if every one of the 2^B codes is hit and
             none is missing at this clock rate, else 0).  Its own arithmetic: adc_benches.
             linearity is not called.

Cost: which pairs are simulated.  Deciding every (sample, slice) pair would take one transient per
ramp sample (~1100).  Per slice only the samples near its threshold are simulated, in two passes:
  coarse     6 samples 9 apart (0.56 LSB), placed symmetrically about the primary's threshold
             (+-1.41 LSB);
  fine       every sample inside each coarse interval whose two ends decided differently;
and the pairs of a pass are packed one per slice per step (as sine_plan / sine_call pack the sine).
The others are decided without simulation: outside the coarse window by the sign rule v_n > th_k,
between two coarse samples that decided alike by that decision.  The bench checks itself: the
lowest coarse sample of every slice must decide 0 and the highest 1 at transistor level (agree
with the sign rule), else the window was too narrow and the histogram stops (no figure).

Why that keeps the histogram independent of the primary's reduction.  The primary's thresholds
only place the windows (and the ramp's ends).  Where each code transition falls is set by the
transistor-level decisions inside the window; outside it the overdrive only grows beyond what the
checked outer decisions already resolved, so the sign rule there gives the decision simulating
would (a comparator's decision is monotonic in a large enough overdrive; the checked outer samples
stand at that region's edge).  A primary threshold off by more than the window (a wrong reduction,
a bracket the bisection ran out of) makes an outer decision disagree with the sign rule: the bench
stops rather than hand the primary's thresholds back.  The figures then come from code counts of
the encoder's output, not from threshold differences.

The kickback pattern.  The slices share the ladders, whose references VRP/VRN are driven through
5 ohm: at the clock edge every comparator kicks them (VRP moves ~33 mV, 3 LSB, at typ and at
ff_hot), and what each slice's threshold is depends on what the other comparators decide.  The
primary's search decides with every comparator near its own threshold at once; a converter never
does: at a sample near th_k the slices below decide 1 and those above 0.  So the ramp's slices are
decided in 2 groups of adjacent slices (32 + 31), one group after the other; the other group's
slices take the sample of the nearest active slice and decide as the converter's comparators
would there (1 below the group, 0 above).  Measured: 2 groups give the end slices' levels of 8
groups to within one sample of 1/4 LSB at ff_hot, whereas all slices active at once (1 group)
left the end slices' decisions at ff_hot non-monotonic over +-0.25 LSB.

What limits agreement (each pair's `why` states its tolerance), measured on the short form:
  - the histogram's resolution: a width is whole hits, +-1/16 LSB per width, +-1/32 per level;
  - the primary's bisection: 4 bisections over +-0.5 ideal LSB leave a level within +-1/32 ideal
    LSB = +-0.048 fitted LSB (the comparators' gain is compressed ~35 %), +-0.1 LSB per width;
  - the kickback pattern: between the methods the levels move by up to 0.18 LSB at typ, and by up
    to 1.06 LSB at ff_hot (the end slices: slice 1 +0.63, slice 63 -1.06), which tilts the
    endpoint line: INL 1.79 (histogram) against 1.21 (primary, from levels since found
    undecided: not measured now) at ff_hot;
  - the encoder: a level pair out of order (th_k+1 < th_k) is a negative width to the primary
    (a missing code, DNL < -1) but, through the majority vote, a code as wide as the swap to the
    histogram (DNL >= -1 by construction).

A second REDUCER (`reducer_figures`, no simulation) puts an ideal-comparator ramp through the
primary's own levels: it checks linearity()'s arithmetic alone, to 1/64 LSB.
"""
from __future__ import annotations

import math

import numpy as np

from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import converter as C
from ixla.check.crosscheck import Pair

# short (CI): 16 hits per fitted LSB; coarse pass every 9th sample (0.56 LSB), 3 each side of
# the primary's threshold (+-1.41 LSB), in 2 groups: 12 steps; fine pass: the 8 samples of each
# interval where the coarse decision changes: 16 steps (more where a slice changes more than once).
# long: 32 hits, every 17th sample (0.53 LSB, +-1.33 LSB), 16 per interval.
FORMS = {"short": dict(hits=16, spacing=9, ncoarse=3, groups=2),
         "long": dict(hits=32, spacing=17, ncoarse=3, groups=2)}
OVER = 2.5            # fitted LSBs of ramp beyond the outer thresholds (end codes: >= OVER*hits hits)


# ---------------------------------------------------------------- the ramp and its packing
def _groups(m: int, groups: int) -> list[np.ndarray]:
    if not 1 <= groups <= m:
        raise ValueError(f"groups must be 1 .. {m}, got {groups}")
    return np.array_split(np.arange(m), groups)


def _pack(pairs: list[list[int]], groups: int) -> tuple[np.ndarray, np.ndarray]:
    """Steps of the pairs (pairs[k]: the samples slice k+1 decides, in order): group after group,
    one pair per slice of the group per step (a slice with fewer pairs than its group's longest
    list repeats its last sample, not recorded); a slice of another group takes the sample of the
    nearest active slice.  (inp, act): nsteps x slices."""
    m = len(pairs)
    ks = np.arange(m)
    inp, act = [], []
    for g in _groups(m, groups):
        near = g[np.argmin(np.abs(ks[:, None] - g[None, :]), axis=1)]
        for s in range(max(len(pairs[k]) for k in g)):
            own = np.array([pairs[k][min(s, len(pairs[k]) - 1)] for k in range(m)])
            inp.append(own[near])
            a = np.zeros(m, bool)
            a[[k for k in g if s < len(pairs[k])]] = True
            act.append(a)
    return np.array(inp, int), np.array(act, bool)


def ramp_plan(b: int, th, hits: int = 16, spacing: int = 9, ncoarse: int = 3, groups: int = 2,
              over: float = OVER) -> dict:
    """The ramp (`hits` samples per fitted LSB, one per clock period, over the measured full scale
    and `over` LSB beyond) and its coarse pass.  Slice k's coarse window: 2 ncoarse samples
    `spacing` samples apart (odd), placed symmetrically about th[k-1] (the primary's threshold:
    n0 = the first sample above it, the window's middle between n0 - 1 and n0), +-(ncoarse - 1/2)
    spacing / hits LSB.  The slices are decided in `groups` contiguous groups, one after the
    other, every slice of the group stepping through its window in the ramp's order (one pair per
    step); a slice of another group takes the sample of the nearest active slice, so that it
    decides as the converter's comparators do at that sample (those below the group 1, those
    above 0): the references carry the converter's kickback pattern, not an all-slices-near-
    threshold one (at ff_hot that pattern moves the end slices' thresholds by up to 1 LSB)."""
    th = np.asarray(th, float)
    m = 2 ** b - 1
    if th.shape != (m,) or not np.all(np.isfinite(th)):
        raise ValueError(f"ramp_plan: need {m} finite thresholds, got {th.shape}")
    if spacing < 1 or spacing % 2 == 0:
        raise ValueError(f"spacing must be odd (a window symmetric about the threshold), got {spacing}")
    q_fit = (th[-1] - th[0]) / (m - 1)
    if not q_fit > 0:
        raise ValueError("ramp_plan: thresholds do not rise (no full scale to ramp over)")
    dv = q_fit / hits
    v0 = th.min() - over * q_fit
    n = int(math.ceil((th.max() + over * q_fit - v0) / dv)) + 1
    v = v0 + (np.arange(n) + 0.5) * dv
    n0 = np.searchsorted(v, th, side="right")           # first sample with v_n > th_k
    off = ((np.arange(2 * ncoarse) - ncoarse + 0.5) * spacing - 0.5).astype(int)   # spacing 9: -23 -14 -5 4 13 22
    cidx = n0[:, None] + off[None, :]
    if cidx.min() < 0 or cidx.max() >= n:
        raise ValueError("ramp_plan: a coarse window runs off the ramp (raise over)")
    inp, act = _pack([list(r) for r in cidx], groups)
    return dict(b=b, th=th, v=v, dv=dv, q_fit=q_fit, hits=hits, spacing=spacing, ncoarse=ncoarse, n0=n0,
                cidx=cidx, inp=inp, act=act, nsteps=len(inp), groups=groups, n=n,
                half_lsb=(ncoarse - 0.5) * spacing / hits)


def coarse_decisions(sim, plan: dict) -> np.ndarray:
    """The coarse pass's decisions (slices x 2 ncoarse, window order); raises if a window's outer
    decision disagrees with the sign rule (lowest sample 0, highest 1): the window was too narrow."""
    m = len(plan["th"])
    got = _recorded(sim, plan)
    cdec = np.array([[got[k][i] for i in plan["cidx"][k]] for k in range(m)])
    bad = [k + 1 for k in range(m) if cdec[k, 0] != 0 or cdec[k, -1] != 1]
    if bad:
        raise RuntimeError(f"ramp histogram: the coarse window (+-{plan['half_lsb']:.2f} LSB) is too narrow at "
                           f"slice(s) {bad}: an outer decision disagrees with the sign rule")
    return cdec


def fine_plan(plan: dict, cdec: np.ndarray) -> dict:
    """The fine pass: every sample inside each coarse interval whose two ends decided differently,
    packed as the coarse pass (same groups, ramp order)."""
    cidx = plan["cidx"]
    pairs = []
    for k in range(len(cidx)):
        p = []
        for i in range(cidx.shape[1] - 1):
            if cdec[k, i] != cdec[k, i + 1]:
                p += list(range(cidx[k, i] + 1, cidx[k, i + 1]))
        pairs.append(p)
    inp, act = _pack(pairs, plan["groups"])
    return dict(plan, inp=inp, act=act, nsteps=len(inp), pairs=pairs)


def ramp_call(b: int, corner: str, plan: dict, codes, tag: str, netlist: tuple | None = None,
              view: str = "sch", tmax: float = 100e-12, what: str = "coarse"):
    """The bench call (template, tag, params) of tran_adc_ramp.cir for one corner and one pass (the
    plan's inp: sample per step and slice): the slice array with the calibrated trim `codes` (the
    static bench's array: every slice's input a DC source).  The ramp's slope during a decision is
    left out: the ramp moves 1/hits LSB per clock period, 1/(20 hits) LSB in the comparator's
    ~0.1 ns aperture."""
    c = ab.conditions()
    co = ab.corner_of(corner)
    net, cc, lc = netlist or ab.slice_netlist(b, view)
    nsl = 2 ** b - 1
    T = 1 / c["fs"]
    tdec = 0.3e-9 + T / 2
    v, inp = plan["v"], plan["inp"]
    steps = [f"let d{s} = vector({nsl})*0" for s in range(plan["nsteps"])]
    for s in range(plan["nsteps"]):
        steps += [f"alter @vid{k}[dc] = {v[inp[s, k - 1]]:.9g}" for k in range(1, nsl + 1)]
        steps.append(f"tran 10p {tdec:.6g} 0 {tmax:.6g}\nlet npt = length(time)")
        steps += [f"let const.d{s}[{k - 1}] = v(op{k})[npt-1] gt v(on{k})[npt-1]" for k in range(1, nsl + 1)]
        steps.append("destroy\nsetplot const")
    steps.append("print " + " ".join(f"d{s}" for s in range(plan["nsteps"])) + " > ramp.txt")
    window = (f"coarse pass: {2 * plan['ncoarse']} samples {plan['spacing']} apart about the slice's threshold "
              f"(+-{plan['half_lsb']:.3g} LSB)" if what == "coarse" else
              "fine pass: every sample between two coarse samples that decided differently")
    prm = dict(netlist=net, comp=cc, ladder=lc, cell=C.cell_name(b), corner=f".lib cornerMOSlv.lib {co['mos']}",
               reslib=co["res"], temp=co["temp"], vdd=co["vdd"], vcm=c["vcm"], vrp=c["vrp"], vrn=c["vrn"],
               rdrv=c["rdrv"], rsrc=c["rsrc"], tr=f"{c['tr']:.6g}", nslices=nsl,
               slices=ab.slice_array_text(b, [float(x) for x in v[inp[0]]], list(codes), co["vdd"], cc, lc),
               dv=f"{plan['dv']:.6g}", window=window, groups=plan["groups"], tdec=f"{tdec:.6g}",
               nsteps=plan["nsteps"], steps="\n".join(steps), tmax=f"{tmax:.6g}", options="")
    return ("tran_adc_ramp.cir", f"adc/{tag}", prm)


def _recorded(sim, plan: dict) -> list[dict]:
    """{sample: decision} per slice of the recorded (active) pairs of one pass."""
    m = len(plan["th"])
    cols = ab._print_table(sim.text("ramp.txt"), ab.out_name(sim, "ramp.txt"))   # slices x steps
    tab = np.rint(np.column_stack([cols[f"d{s}"] for s in range(plan["nsteps"])])).astype(int)
    if tab.shape != (m, plan["nsteps"]):
        raise RuntimeError(f"ramp.txt: {tab.shape} decisions, expected {(m, plan['nsteps'])}")
    got = [dict() for _ in range(m)]
    for s in range(plan["nsteps"]):
        for k in np.flatnonzero(plan["act"][s]):
            got[k][int(plan["inp"][s, k])] = int(tab[k, s])
    return got


def ramp_decisions(plan: dict, cdec: np.ndarray, fine: dict, sim_fine) -> np.ndarray:
    """Every ramp sample's decisions (n x 2^B - 1): outside the coarse window the sign rule (its
    outer decisions checked equal to it), at the coarse samples their decisions, between two
    coarse samples that decided alike that decision, between two that differ the fine pass's."""
    th, v, cidx = plan["th"], plan["v"], plan["cidx"]
    dec = (v[:, None] > th[None, :]).astype(int)
    got = _recorded(sim_fine, fine)
    for k in range(len(th)):
        for i in range(cidx.shape[1]):
            dec[cidx[k, i], k] = cdec[k, i]
            if i + 1 < cidx.shape[1]:
                inner = range(cidx[k, i] + 1, cidx[k, i + 1])
                for j in inner:
                    dec[j, k] = cdec[k, i] if cdec[k, i] == cdec[k, i + 1] else got[k][j]
    return dec


# ---------------------------------------------------------------- the histogram's own reducer
def histogram(dec: np.ndarray, b: int) -> np.ndarray:
    """Code density: hits of every code 0 .. 2^B - 1 in the encoded samples."""
    from ixla.blocks.adc import encoder as E
    seen: dict = {}                      # a ramp repeats each pattern over a code's hits: encode it once
    codes = []
    for row in dec:
        key = tuple(int(x) for x in row)
        if key not in seen:
            seen[key] = E.code(b, list(key))
        codes.append(seen[key])
    return np.bincount(codes, minlength=2 ** b)


def histogram_figures(h, fs: float) -> dict:
    """DNL, INL (LSB, endpoint fit), missing codes, resolution and sample rate from code counts h.
    The end codes 0 and 2^B - 1 hold the ramp's overrange and are left out of the widths; the
    inner codes' mean count is the fitted LSB (the endpoint line from the first to the last
    transition); transition level T_k (k = 1 .. 2^B - 1, in samples from T_1) = sum of the counts
    of codes 1 .. k-1, INL_k its distance from the line in fitted LSBs."""
    h = np.asarray(h, float)
    inner = h[1:-1]
    avg = inner.mean()
    if not avg > 0:
        raise RuntimeError("ramp histogram: no inner code hit")
    dnl = inner / avg - 1
    t = np.concatenate([[0.0], np.cumsum(inner)])          # T_1 .. T_(2^B - 1), samples
    inl = (t - np.arange(len(t)) * avg) / avg
    missing = int(np.sum(inner == 0))
    distinct = int(np.sum(h > 0))
    every = distinct == len(h) and missing == 0
    return dict(dnl=[float(x) for x in dnl], inl=[float(x) for x in inl], dnl_max_lsb=float(np.abs(dnl).max()),
                inl_max_lsb=float(np.abs(inl).max()), missing_codes=missing, distinct_codes=distinct,
                resolution_bit=math.log2(distinct), fs_msps=fs / 1e6 if every else 0.0,
                hits_per_code=float(avg), min_hits=int(inner.min()), counts=[int(x) for x in h])


# ---------------------------------------------------------------- the whole second method
def measure(doc: dict, corners, form: str = "short", netlist: tuple | None = None, view: str = "sch",
            resume: bool = True, strict: bool = True, **over) -> dict:
    """The histogram's figures at `corners` of the primary's doc (adc_benches.characterize): each
    corner's slice array with the primary's trim codes, the coarse windows placed at its
    thresholds; coarse pass at every corner in parallel, then the fine pass.  `over`: FORMS keys
    to change.  {corner: figures + what was simulated}; strict=False: a corner whose run or
    self-check fails gets {"error": message} and the others go on."""
    from ixla.blocks.adc import comp_benches as CB
    f = dict(FORMS[form], **over)
    b = int(doc["b"])
    c = ab.conditions()
    net = netlist or ab.slice_netlist(b, view)
    tag0 = f"xc_ramp_{form}_b{b}_{view}_h{f['hits']}s{f['spacing']}n{f['ncoarse']}g{f['groups']}"
    out: dict = {}

    def fail(co, msg):
        if strict:
            raise RuntimeError(f"adc ramp histogram at {co}: {msg}")
        out[co] = {"error": msg}

    plans = {}
    for co in corners:
        th = doc["detail"][co]["thresholds"]
        if any(x is None for x in th):       # an undecided level places no window
            fail(co, f"the primary's level(s) {[k + 1 for k, x in enumerate(th) if x is None]} are undecided "
                     f"(its search ended at the bracket's edge): no window to place")
            continue
        plans[co] = ramp_plan(b, th, f["hits"], f["spacing"], f["ncoarse"], f["groups"])
    calls = [ramp_call(b, co, plans[co], doc["detail"][co]["codes"], f"{tag0}_{co}_coarse", netlist=net, view=view)
             for co in plans]
    sims, err = CB.run_all(calls, list(plans), resume=resume) if plans else ({}, {})
    cdec = {}
    for co in plans:
        if co in err:
            fail(co, f"coarse pass: {err[co]}")
            continue
        try:
            cdec[co] = coarse_decisions(sims[co], plans[co])
        except RuntimeError as e:
            fail(co, str(e))
    cs = [co for co in corners if co in cdec]
    fines = {co: fine_plan(plans[co], cdec[co]) for co in cs}
    calls = [ramp_call(b, co, fines[co], doc["detail"][co]["codes"], f"{tag0}_{co}_fine", netlist=net, view=view,
                       what="fine") for co in cs]
    sims2, err = CB.run_all(calls, cs, resume=resume) if cs else ({}, {})
    for co in cs:
        if co in err:
            fail(co, f"fine pass: {err[co]}")
            continue
        p = plans[co]
        dec = ramp_decisions(p, cdec[co], fines[co], sims2[co])
        r = histogram_figures(histogram(dec, b), c["fs"])
        r.update(nsteps=p["nsteps"] + fines[co]["nsteps"], nsamples=p["n"], hits=p["hits"],
                 coarse_half_lsb=p["half_lsb"], groups=p["groups"],
                 pairs=int(p["act"].sum() + fines[co]["act"].sum()),
                 transition_shift_lsb=[float((v_ - t_) / p["q_fit"]) for v_, t_ in
                                       zip(p["v"][np.argmax(dec, axis=0)] - p["dv"] / 2, p["th"])],
                 sims=[str(sims[co].deck), str(sims2[co].deck)])
        out[co] = r
    return {co: out[co] for co in corners}


def reducer_figures(th, b: int = 6, hits: int = 64) -> dict:
    """The second REDUCER on the primary's own transition levels: an ideal-comparator ramp (64
    hits per fitted LSB) decided by the sign rule v_n > th_k on the primary's stored thresholds,
    encoded by the converter's encoder, reduced from its code counts (histogram_figures).  No
    simulation: it checks linearity() and characterize()'s figures from the same levels with
    other arithmetic (code density instead of level differences), at +-1/hits LSB per width."""
    p = ramp_plan(b, th, hits=hits, spacing=1, ncoarse=1, groups=1)
    dec = (p["v"][:, None] > p["th"][None, :]).astype(int)
    return dict(histogram_figures(histogram(dec, b), ab.conditions()["fs"]), hits=hits)


# ---------------------------------------------------------------- the pairs
# tolerances (abs: LSB, codes, bit, MS/s) and why; the module docstring says what limits agreement
TOL = {
    "ramp": {
        "dnl_max_lsb": (0.25, "LSB", "widths: +-1/16 LSB (16 hits) and the bisection's +-0.1; the kickback pattern "
                        "moves single levels by up to 0.18 LSB at typ (measured 0.19 off at typ, 0.002 at ff_hot); "
                        "x2 is >= 0.57 off, a sign flip of the widths ~2, min for max 1.49 at ff_hot; at typ min "
                        "for max (0.005 vs 0.19) is not resolved: the second reducer holds it there"),
        "inl_max_lsb": (0.12, "LSB", "levels: +-0.048 (bisection) and +-1/32 (histogram), the pattern's shifts at "
                        "typ mostly common to neighbours and taken out by the endpoint line: measured 0.011 at typ; "
                        "x2 is 0.25 off at typ (ff_hot: the end slices move up to 1 LSB, 0.58 off: an xfail)"),
        "missing_codes": (0.5, "", "whole codes: must be equal"),
        "resolution_bit": (0.01, "bit", "log2 of whole code counts: must be equal (one code fewer: 0.023 bit)"),
        "fs_msps": (1.0, "MS/s", "fs or 0: must be equal"),
    },
    "reducer": {
        "dnl_max_lsb": (0.05, "LSB", "the same levels, other arithmetic: widths quantised to 1/64 LSB, the inner "
                        "codes' mean as the endpoint LSB: measured 0.007 at typ; min for max (0.005 vs 0.375) and "
                        "x2 are >= 0.37 off"),
        "inl_max_lsb": (0.05, "LSB", "the same levels to +-1/128 LSB each: measured 0.004 at typ, 0.006 at ff_hot; "
                        "x2 is >= 0.26 off"),
        "missing_codes": (0.5, "", "whole codes: must be equal"),
        "resolution_bit": (0.01, "bit", "log2 of whole code counts: must be equal"),
        "fs_msps": (1.0, "MS/s", "fs or 0: must be equal"),
    },
}


def pairs(doc: dict, second: dict, corner: str, figures=None, view: str = "sch", primary: dict | None = None,
          method: str = "ramp") -> list[Pair]:
    """The Pairs of one corner: primary figures (doc['corners'][corner], or `primary` when given,
    e.g. re-reduced) against the second method's (`second`: measure(...)[corner], method 'ramp';
    reducer_figures(...), method 'reducer').  A second method that stopped ({"error": ...}, e.g.
    no window on an undecided level) gives pairs that fail (second nan, the reason in extra
    'error'), never none."""
    prim = primary if primary is not None else doc["corners"][corner]
    tol = TOL[method]
    # every figure the primary reports at this corner; one it did not measure (None) is a pair
    # that fails (primary nan), never one left out
    names = figures or [k for k in tol if k in prim]
    stopped = second.get("error")
    out = []
    for k in names:
        t, unit, why = tol[k]
        out.append(Pair(figure=k, corner=corner, primary=math.nan if prim[k] is None else float(prim[k]),
                        second=math.nan if stopped is not None else float(second[k]), tol=t,
                        unit=unit, why=why, view=view,
                        extra=dict(method={"ramp": "slow-ramp code histogram, transistor level",
                                           "reducer": "code histogram of an ideal-comparator ramp through the "
                                                      "primary's levels"}[method],
                                   hits=second.get("hits"), steps=second.get("nsteps"),
                                   **({"error": f"the second method stopped: {stopped}"} if stopped is not None
                                      else {}))))
    return out


# ---------------------------------------------------------------- the primary, re-reduced
def primary_static(corners, form: str = "short", b: int = 6, view: str = "sch", netlist: tuple | None = None) -> dict:
    """The primary's static figures re-reduced from its stored sims (static_call with the form's
    bisections, comp_benches.run_all(resume=True), static_reduce -> linearity): {corner: figures}
    with dnl_max_lsb, inl_max_lsb, missing_codes, fs_msps and resolution_bit as characterize() sets
    them.  Raises rather than simulate when a stored sim is missing (the primary never ran in this
    build folder, or its deck changed)."""
    from ixla.blocks.adc import comp_benches as CB
    f = ab.FORMS[form]
    net = netlist or ab.slice_netlist(b, view)
    tag0 = f"{form}_b{b}_{view}"
    calls = [ab.static_call(b, co, f"{tag0}_static_{co}", netlist=net, nbis=f["nbis"]) for co in corners]
    for (bench, tg, prm), co in zip(calls, corners):
        if not _stored(bench, tg, prm):
            raise RuntimeError(f"primary_static: no stored sim of {tg} for this deck (run the primary first)")
    sims, err = CB.run_all(calls, list(corners), resume=True)
    if err:
        raise RuntimeError(f"primary_static: {err}")
    fs = ab.conditions()["fs"]
    out = {}
    for co in corners:
        s = ab.static_reduce(sims[co], b, ab.corner_of(co)["vdd"], nbis=f["nbis"])
        sf = ab.static_figures(s, fs)
        out[co] = dict({k: sf[k] for k in ("dnl_max_lsb", "inl_max_lsb", "missing_codes", "fs_msps", "resolution_bit")},
                       thresholds=s["thresholds"], codes=s["codes"], at_bracket_edge=s["at_bracket_edge"],
                       not_measured=sf["not_measured"])
    return out


def _stored(bench: str, tag: str, prm: dict) -> bool:
    """Whether run_all(resume=True) would reuse a stored run of this deck (same test)."""
    from pathlib import Path

    from ixla.sim.ngspice import BUILD as SIMBUILD
    from ixla.sim.ngspice import promised_files, render
    d = SIMBUILD / "sim" / tag
    deck = d / Path(bench).with_suffix(".cir").name
    text = render(bench, **prm)
    return deck.is_file() and (d / f"{deck.stem}.log").is_file() and deck.read_text() == text and \
        all((d / f).is_file() for f in promised_files(text))
