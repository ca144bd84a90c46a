"""Cross-checks of the flash converter's dynamic figures (adc_b<B>, schematic slice array): every
figure of spec/adc.yaml's dynamic rows and of docs/adc_datasheet.md's per-corner table measured a
second way on the same netlist, held against the primary through ixla.check.crosscheck.

Primary (ixla.blocks.adc.adc_benches.characterize) and second method, figure by figure:

  ENOB (low frequency; near Nyquist, every corner)
      primary  FFT of the coherent record's output codes (no window): SNDR = signal bin over
               every other bin but DC
      second   IEEE 1241 four-parameter sine fit (amplitude, phase, offset, frequency; Gauss-Newton
               from the three-parameter fit at the nominal frequency, a fixed count of iterations)
               on the same codes: SINAD = (A^2/2) / mean square of the residual
  SFDR (low frequency, the row; near Nyquist, the datasheet)
      primary  FFT: signal bin over the largest other bin
      second   least squares at the FITTED frequency (a four-parameter fit that carries the
               harmonics 2..7 with the fundamental, so that a spur near the signal does not pull
               it): offset, fundamental and every harmonic 2..n/2, each folded (aliased) into
               0..fs/2, fitted at once; signal power over the largest harmonic's (mean square of
               each fitted wave; one on fs/2 counted twice, as the primary's one-sided FFT counts
               its Nyquist bin).  For a coherent record with gcd(m, n) = 1 the harmonics 1..n/2
               fall on distinct bins and fill every bin but DC, and a noiseless converter's error
               is a function of the input's phase: every spur is an aliased harmonic
  power (analog part, digital part, total; every corner)
      primary  analog: supply + reference charge over the last clock period of tran_adc_static's
               power phase (every comparator with its input AT its own threshold); digital:
               tran_adc_digital's average supply current over periods 2..ncyc
      second   analog: a second bench, tran_adc_cin_power (the array on the common inputs held at
               mid scale: each comparator decides with its tap's overdrive, as in operation),
               supply and reference energy over whole clock periods between the measured rising
               edges; digital: the primary's raw supply current integrated edge to edge (the
               measured clock edges), energy per conversion x fs
  Cin (typ)
      primary  tran_adc_cin: fundamental of the input current against vid of a clocked transient
      second   ac_adc_cin: small-signal admittance with the clock held low and held high (two
               operating points), Im(Y_d)/w of each, averaged by the 50 % duty cycle
  latency (typ, the row's corner)
      primary  latency_of: best match of 1..4 edges of D against a sine's code list
      second   tran_adc_digital with a code STEP (21 -> 42 -> 21: every bit toggles): the first
               clock edge (measured on CLK) before which D shows the new code, per step
  FoM (typ)    P / (2^ENOB fs) from the second-method total power and the sine-fit low-frequency
               ENOB
  lin_yield    an independent implementation of the yield model (its docstring's statistics)
               with another seed (12) and as many samples; the binomial sampling error of the
               difference sets the tolerance

Corners: typ and, for a row held at every corner (ENOB and SFDR near Nyquist, the powers), its
worst corner among those given (CI: typ, ff_hot), chosen from the primary's figures by
crosscheck.worst_corner.  The primary figures are taken at check time from the primary reducers: `primary()` re-runs
characterize() on the decks the primary stored (comp_benches.run_all's resume rule; a deck that
is not stored stops the check instead of simulating), so a reducer error shows in the pairs.
"""
from __future__ import annotations

import math
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.adc import adc_benches as ab
from ixla.check.crosscheck import Pair, worst_corner

CI_CORNERS = ("typ", "ff_hot")          # the corners tests/ci_scope.py holds (the tests pass theirs)
STEP_CODES = [21, 21, 42, 42, 42, 21, 21, 21]   # 010101 -> 101010 -> 010101: every bit toggles both ways
POWER_PER = 2                                   # whole periods averaged by the second power bench
POWER_SETTLE = 1                                # period left out before them (start-up: the supply
                                                # charge per period is constant to 1e-5 after one)
FIT_ITER = 12                                   # Gauss-Newton iterations of the four-parameter fits
SFDR_FIT_H = 7                                  # harmonics fitted with the fundamental for the SFDR's frequency
YIELD_SEED = 12                                 # the primary's model draws with seed 11


def _quiet(*_):
    pass


# ---------------------------------------------------------------- the primary, re-reduced
class PrimaryNotStored(RuntimeError):
    """A deck of the primary is not in the build folder: the check does not simulate it again."""


def _stored_sim(call):
    """The Sim of a primary deck already run (comp_benches.run_all's resume rule: same deck text,
    every promised file present); PrimaryNotStored if it is not there."""
    from ixla.sim.ngspice import BUILD as SIMBUILD
    from ixla.sim.ngspice import Sim, promised_files, render
    bench, tg, prm = call
    d = SIMBUILD / "sim" / tg
    deck = d / Path(bench).with_suffix(".cir").name
    text = render(bench, **prm)
    log = d / f"{deck.stem}.log"
    if not (deck.is_file() and log.is_file() and deck.read_text() == text
            and all((d / f).is_file() for f in promised_files(text))):
        raise PrimaryNotStored(f"{deck}: the primary's deck is not stored (run the primary first: "
                               f"adc_benches.characterize, the session fixture adc_sch)")
    return Sim(deck, log.read_text())


@contextmanager
def _from_store(captured: dict):
    """comp_benches.run_all replaced by the stored decks while characterize() re-reduces them."""
    from ixla.blocks.adc import comp_benches as CB
    orig = CB.run_all

    def stored(calls, keys, resume=False, workers=None):
        sims = {}
        for k, c in zip(keys, calls):
            sims[k] = _stored_sim(c)
            captured[k if isinstance(k, tuple) else ("static", k)] = (c, sims[k])
        return sims, {}
    CB.run_all = stored
    try:
        yield
    finally:
        CB.run_all = orig


def primary(corners=CI_CORNERS, form: str = "short", b: int = 6, jitter: bool = False,
            out: Path | None = None) -> dict:
    """The primary's figures re-reduced now by its own reducers from its stored decks:
    {"doc": characterize()'s document, "sims": {key: Sim}, "calls": {key: call}} with keys
    ("static", corner), ("sine", (corner, kind, jitter)), ("cin", "typ"), ("dig", corner)."""
    cap: dict = {}
    out = Path(out or BUILD / "xcheck" / f"adc_dynamic_primary_{form}_b{b}.json")
    with _from_store(cap):
        doc = ab.characterize(form, b, corners=list(corners), resume=True, jitter=jitter, out=out, log=_quiet)
    return {"doc": doc, "sims": {k: v[1] for k, v in cap.items()}, "calls": {k: v[0] for k, v in cap.items()}}


def sine_plans(doc: dict) -> dict:
    """The sine plans characterize() made (sine_plan is deterministic in the levels it is given:
    the static search's levels, search_levels)."""
    f = ab.FORMS[doc["form"]]
    b = doc["b"]
    jit = ab.conditions()["jitter"]
    plans = {}
    for co, det in doc["detail"].items():
        n, m, mg = f["nyq"]
        lv = det["search_levels"]
        plans[(co, "nyq", 0.0)] = ab.sine_plan(b, n, m, lv, margin_lsb=mg)
        if co == "typ":
            n, m, mg = f["low"]
            plans[("typ", "low", 0.0)] = ab.sine_plan(b, n, m, lv, margin_lsb=mg)
            if "nyq_jitter" in det:
                n, m, mg = f["nyq"]
                plans[("typ", "nyq", jit)] = ab.sine_plan(b, n, m, lv, margin_lsb=mg, jitter=jit)
    return plans


# ---------------------------------------------------------------- ENOB and SFDR by a sine fit
def sine_fit(x, w0: float, iters: int = FIT_ITER) -> dict:
    """IEEE 1241 four-parameter least-squares sine fit x_i ~ a cos(w i) + c sin(w i) + d (w in rad
    per sample): the three-parameter fit at w0, then `iters` Gauss-Newton steps in (a, c, d, w)."""
    x = np.asarray(x, float)
    i = np.arange(len(x), dtype=float)
    w = float(w0)
    D = np.column_stack([np.cos(w * i), np.sin(w * i), np.ones_like(i)])
    a, c, d = np.linalg.lstsq(D, x, rcond=None)[0]
    for _ in range(iters):
        D = np.column_stack([np.cos(w * i), np.sin(w * i), np.ones_like(i),
                             -a * i * np.sin(w * i) + c * i * np.cos(w * i)])
        a, c, d, dw = np.linalg.lstsq(D, x, rcond=None)[0]
        w += dw
    fit = a * np.cos(w * i) + c * np.sin(w * i) + d
    r = x - fit
    p_sig = (a * a + c * c) / 2
    p_res = float(np.mean(r * r))
    sinad = 10 * np.log10(p_sig / p_res) if p_res > 0 else math.inf
    return dict(amp=float(math.hypot(a, c)), offset=float(d), w=float(w), w0=float(w0), resid=r,
                p_sig=float(p_sig), p_res=p_res, sinad_db=float(sinad), enob_bit=float((sinad - 1.76) / 6.02))


def harmonic_sfdr(x, w: float, hmax: int, nyquist_weight: float = 2.0) -> dict:
    """SFDR (dBc) by a multi-harmonic least-squares fit at the fitted frequency w (rad per
    sample): the record x fitted at once with an offset, the fundamental and every harmonic
    h = 2..hmax, each harmonic's frequency h w folded into [0, pi] (a folded frequency within half
    a bin of pi is fitted as the cosine at pi, the only component that exists there).  Each
    component's power is the mean square of its fitted wave over the record; a component on pi
    is weighted by nyquist_weight (2: as the primary's one-sided, unnormalised FFT counts its
    Nyquist bin).  The harmonics are fitted with the fundamental, not projected from the
    four-parameter fit's residual: on a 64-sample record the fit's free frequency absorbs part
    of a spur a few bins from the signal (1.4 dB of the 3rd harmonic at 31/64 cycles)."""
    x = np.asarray(x, float)
    n = len(x)
    i = np.arange(n, dtype=float)
    cols, owner = [np.ones(n)], [0]
    for h in range(1, hmax + 1):
        wf = (h * w) % (2 * np.pi)
        wf = 2 * np.pi - wf if wf > np.pi else wf
        if wf < np.pi / n:
            raise ValueError(f"harmonic {h} folds onto DC: the record is not coherent with gcd(m, n) = 1")
        if np.pi - wf < np.pi / n:
            cols.append(np.cos(np.pi * i))
            owner.append(h)
        else:
            cols += [np.cos(wf * i), np.sin(wf * i)]
            owner += [h, h]
    D = np.column_stack(cols)
    coef = np.linalg.lstsq(D, x, rcond=None)[0]
    owner = np.array(owner)
    powers = {}
    for h in range(1, hmax + 1):
        k = owner == h
        wave = D[:, k] @ coef[k]
        powers[h] = float(np.mean(wave * wave)) * (nyquist_weight if k.sum() == 1 else 1.0)
    spur = max(range(2, hmax + 1), key=lambda h: powers[h])
    sfdr = 10 * np.log10(powers[1] / powers[spur]) if powers[spur] > 0 else math.inf
    return dict(sfdr_dbc=float(sfdr), worst_harmonic=spur, powers=powers)


def multiharmonic_frequency(x, w0: float, harmonics: int = SFDR_FIT_H, iters: int = FIT_ITER) -> float:
    """The signal frequency (rad per sample) by a multi-harmonic four-parameter fit: offset,
    fundamental and harmonics 2..`harmonics` sharing one frequency, Gauss-Newton from w0 for a
    fixed count of iterations.  Fitting the low harmonics with the fundamental keeps a spur a
    few bins from the signal (the 3rd harmonic at 31/64 cycles lands two bins away) from
    pulling the frequency estimate, which on 64 samples moves that spur's fitted power by 1.4 dB."""
    x = np.asarray(x, float)
    n = len(x)
    i = np.arange(n, dtype=float)
    w = float(w0)
    for _ in range(iters):
        cols = [np.ones(n)]
        for h in range(1, harmonics + 1):
            cols += [np.cos(h * w * i), np.sin(h * w * i)]
        D = np.column_stack(cols)
        coef = np.linalg.lstsq(D, x, rcond=None)[0]
        der = np.zeros(n)
        for h in range(1, harmonics + 1):
            a, c = coef[2 * h - 1], coef[2 * h]
            der += h * i * (-a * np.sin(h * w * i) + c * np.cos(h * w * i))
        w += float(np.linalg.lstsq(np.column_stack([D, der]), x, rcond=None)[0][-1])
    return w


def sine_second(codes, b: int, n: int, m: int) -> dict:
    """ENOB (four-parameter fit) and SFDR (multi-harmonic fit at the multi-harmonic fit's
    frequency, harmonics 2..n/2) of one coherent record's output codes: the second method."""
    x = np.asarray(codes, float) - (2 ** b - 1) / 2
    w0 = 2 * np.pi * m / n
    f = sine_fit(x, w0)
    wh = multiharmonic_frequency(x, w0)
    h = harmonic_sfdr(x, wh, n // 2)
    return dict(enob_bit=f["enob_bit"], sinad_db=f["sinad_db"], sfdr_dbc=h["sfdr_dbc"],
                worst_harmonic=h["worst_harmonic"], w_rel=f["w"] / w0 - 1, w_rel_sfdr=wh / w0 - 1)


# ---------------------------------------------------------------- analog power, second bench
def power_call(b: int, corner: str, codes, tag: str, vid: float = 0.0, nper: int = POWER_PER,
               settle: int = POWER_SETTLE):
    """tran_adc_cin_power.cir: the array of tran_adc_cin (same netlist, comparators, trim codes,
    sources) clocked for settle + nper periods (and half a period of margin), input at vid."""
    _, _, prm = ab.cin_call(b, corner, codes, tag)
    T = 1 / ab.conditions()["fs"]
    prm = {k: v for k, v in prm.items() if k not in ("amp", "fin")}
    prm.update(vid=f"{vid:g}", nper=nper, tstop=f"{(settle + nper + 1) * T:.6g}")
    return ("tran_adc_cin_power.cir", f"adc/{tag}", prm)


def rising_edges(t, v, level: float) -> np.ndarray:
    """Times where v crosses level upwards (linear interpolation)."""
    t, v = np.asarray(t), np.asarray(v) - level
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def _cumint(t, y):
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)])


def power_reduce(sim, vdd: float, nper: int = POWER_PER) -> dict:
    """Analog power of the array (W): supply energy vdd * int(idd) and reference energy
    int(irp vrp + irn vrn) over the last nper whole clock periods, between measured rising edges
    of CLK, over their duration; the clock source's charge per period as c_clk_eq (F)."""
    c = ab.conditions()
    d = sim.data("power")
    t = d["time"]
    e = rising_edges(t, d["v(clk)"], vdd / 2)
    if len(e) < nper + 1:
        raise RuntimeError(f"{sim.deck}: {len(e)} clock edges, need {nper + 1}")
    t0, t1 = e[-nper - 1], e[-1]
    def over(y):
        ci = _cumint(t, y)
        return float(np.interp(t1, t, ci) - np.interp(t0, t, ci))
    e_sup = vdd * over(d["idd"])
    e_ref = over(d["irp"] * c["vrp"] + d["irn"] * c["vrn"])
    q_clk = over(np.abs(d["iclk"]))
    dur = t1 - t0
    return dict(p_analog_w=(e_sup + e_ref) / dur, p_ref_w=e_ref / dur, p_supply_w=e_sup / dur,
                c_clk_eq=q_clk / 2 / vdd / nper, periods=nper, t0=t0, t1=t1)


def digital_edge_power(sim, vdd: float, first: int = 2) -> dict:
    """Digital power (W) from tran_adc_digital's raw supply current: energy per conversion
    vdd * int(idd) between consecutive measured rising edges of CLK from edge `first` on (the
    start-up periods left out), the mean energy over the mean period."""
    d = sim.data("digital")
    t = d["time"]
    e = rising_edges(t, d["v(clk)"], vdd / 2)[first:]
    ci = _cumint(t, d["idd"])
    q = np.diff(np.interp(e, t, ci))
    en = vdd * q
    return dict(p_digital_w=float(en.mean() / np.diff(e).mean()), e_conv=[float(x) for x in en],
                periods=len(en))


# ---------------------------------------------------------------- input capacitance, AC
def cin_ac_call(b: int, corner: str, codes, tag: str):
    """ac_adc_cin.cir on the array of tran_adc_cin (same netlist, comparators, trim codes) at the
    primary's frequency fs/4 (and two more points up to fs/2)."""
    _, _, prm = ab.cin_call(b, corner, codes, tag)
    f = ab.conditions()["fs"] / ab.CIN_PER
    keep = ("netlist", "comp", "ladder", "cell", "corner", "reslib", "temp", "vdd", "vcm", "vrp", "vrn",
            "rdrv", "rsrc", "nslices", "comps")
    prm = {k: prm[k] for k in keep}
    prm.update(fin=f"{f:.6g}", fin3=f"{2 * f:.6g}")
    return ("ac_adc_cin.cir", f"adc/{tag}", prm)


def cin_ac_reduce(sim, duty: float = 0.5) -> dict:
    """C = Im(Y_d)/w with Y_d = (I_VIP - I_VIN)/2 / V_d, clock held low and held high, at the
    first frequency point; their duty-cycle average (F)."""
    out = {}
    for state in ("low", "high"):
        d = sim.data(f"ac{state}")
        f = np.real(d["frequency"])
        y = (d["iip"] - d["iin"]) / 2 / d["v(vid)"]
        cs = (y.imag / (2 * np.pi * f))
        out[state] = float(cs[0])
        out[f"{state}_spread"] = float(np.ptp(cs) / abs(cs[0])) if cs[0] else math.inf
    out["cin_f"] = duty * out["high"] + (1 - duty) * out["low"]
    return out


# ---------------------------------------------------------------- latency, a code step
def step_latency(sim, b: int, codes, vdd: float) -> dict:
    """Latency (clock edges) from a step in the code list: code i of the list is the sample of
    rising edge i - 1 (digital_call); D is read just before every measured rising edge of CLK;
    for each step at index s the first edge e >= s before which D shows the new code gives
    L = e - s.  Every step must give the same L (else NaN)."""
    T = 1 / ab.conditions()["fs"]
    d = sim.data("digital")
    t = d["time"]
    e = rising_edges(t, d["v(clk)"], vdd / 2)
    ts = e - 0.05 * T
    out = np.zeros(len(ts), int)
    for j in range(b):
        out += (np.interp(ts, t, d[f"v(d{j})"]) > vdd / 2).astype(int) << j
    steps = [s for s in range(1, len(codes)) if codes[s] != codes[s - 1]]
    lats = []
    for s in steps:
        hit = [k for k in range(s, min(len(out), len(codes))) if out[k] == codes[s]]
        lats.append(hit[0] - s if hit else None)
    ok = bool(lats) and all(x is not None for x in lats) and len(set(lats)) == 1
    return dict(latency=float(lats[0]) if ok else float("nan"), per_step=lats, read=[int(x) for x in out])


# ---------------------------------------------------------------- linearity yield, second draw
def yield_second(th_nom, sigma_raw: float, sigma_trim: float, step: float, codes_nom, n: int,
                 seed: int = YIELD_SEED, chunk: int = 5000) -> dict:
    """The linearity yield model written again (its statistics as adc_benches.yield_model's
    docstring states them) with another seed: per sample every slice draws a calibration
    residual N(0, sigma_trim) and a raw offset N(0, sigma_raw); the code it needs,
    codes_nom + raw/step, is clipped to +-31 and what the clip leaves is added to its threshold.
    Endpoint fit: LSB = (t_last - t_first)/(m - 1); DNL = width/LSB - 1, INL = deviation from the
    endpoint line in LSB; pass when both max |.| <= 0.5.  Returns the yield (%) and the binomial
    standard error of the difference of two independent estimates (percentage points)."""
    rng = np.random.default_rng(seed)
    th0 = np.asarray(th_nom, float)
    cn = np.asarray(codes_nom, float)
    m = len(th0)
    good = 0
    for k0 in range(0, n, chunk):
        k = min(chunk, n - k0)
        res = sigma_trim * rng.standard_normal((k, m))
        raw = sigma_raw * rng.standard_normal((k, m))
        need = cn + raw / step
        left = (need - np.clip(need, -31, 31)) * step
        th = th0 + left + res
        q = (th[:, -1] - th[:, 0]) / (m - 1)
        w = (th[:, 1:] - th[:, :-1]) / q[:, None]
        line = th[:, :1] + q[:, None] * np.arange(m)
        dnl = np.max(np.abs(w - 1), axis=1)
        inl = np.max(np.abs(th - line), axis=1) / q
        good += int(np.count_nonzero((dnl <= 0.5) & (inl <= 0.5)))
    p = good / n
    return dict(yield_pct=100 * p, n=n, seed=seed, se_diff_pct=100 * math.sqrt(2 * max(p * (1 - p), 1 / n) / n))


# ---------------------------------------------------------------- the second runs
def second_runs(doc: dict, corners_power, corners_latency, resume: bool = True) -> dict:
    """The second benches, one deck each, run in parallel: tran_adc_cin_power at corners_power,
    ac_adc_cin at typ, tran_adc_digital with STEP_CODES at corners_latency."""
    from ixla.blocks.adc import comp_benches as CB
    b = doc["b"]
    tag0 = f"xcheck_{doc['form']}_b{b}_{doc['view']}"
    det = doc["detail"]
    calls, keys = [], []
    for co in corners_power:
        keys.append(("power", co))
        calls.append(power_call(b, co, det[co]["codes"], f"{tag0}_power_{co}"))
    keys.append(("cin_ac", "typ"))
    calls.append(cin_ac_call(b, "typ", det["typ"]["codes"], f"{tag0}_cin_ac_typ"))
    for co in corners_latency:
        keys.append(("step", co))
        calls.append(ab.digital_call(b, co, STEP_CODES, det[co].get("c_clk_eq") or 0.0, f"{tag0}_step_{co}"))
    sims, err = CB.run_all(calls, keys, resume=resume)
    if err:
        raise RuntimeError(f"adc dynamic cross-check: {err}")
    return sims


# ---------------------------------------------------------------- the pairs
TOL = {
    "enob": (0.1, "abs", "bit",
             "same codes, two estimators: on a 64-sample record the four-parameter fit's free "
             "frequency absorbs part of a spur near the signal (measured up to 0.05 bit: the 3rd "
             "harmonic two bins from a 31/64 signal) and the FFT counts its Nyquist bin twice "
             "(<0.02 bit); 0.1 bit; x2 (>4.9 bit off) or a sign flip (>9.8 bit) fails"),
    "sfdr": (1.0, "abs", "dB",
             "same codes: the harmonics fitted at the multi-harmonic fit's frequency (a few 1e-5 "
             "from the coherent one: <0.3 dB measured) against the FFT's exact bins; 1 dB; a sign "
             "flip (>69 dB off), x2 (>34 dB) or the smallest spur for the largest (>30 dB) fails"),
    "p_analog": (0.10, "rel", "",
                 "different operating points of the same array: tran_adc_static's power phase holds "
                 "each comparator at its own threshold (slow regeneration), the second bench at mid "
                 "scale (each with its tap's overdrive); the double-tail's energy per decision is the "
                 "precharge of its nodes, nearly input-independent, and the ladder's current is the "
                 "same: 10 % (measured 4.8 %); x2 fails (>100 % off)"),
    "p_digital": (0.05, "rel", "",
                  "same raw current, other window: the primary averages the 6 periods from edge 2 to "
                  "the end in the clock source's time, the second the energy per conversion between "
                  "measured edges (5 whole periods); the encoder's toggling differs from code to code "
                  "(energy per conversion spreads by ~30 %, the means differ by <2 % measured): 5 %; "
                  "x2 fails (>100 % off)"),
    "power": (0.10, "rel", "", "sum of the analog (10 %) and digital (5 %) parts, the analog ~85 % of it; "
              "x2 of the analog part fails by 93 %, of the digital part by 20 %"),
    "cin": (0.25, "rel", "",
            "the AC method sees the array in its two static clock states (held low: tail off, "
            "integrator precharged; held high: integration finished, input pair in triode), the "
            "transient sees it switching (charge kicked back at the edges, the integrating phase in "
            "saturation): 25 % (measured 15 %); x2 (130 % off) and a sign flip (215 %) fail"),
    "latency": (0.5, "abs", "cycles", "whole clock edges: any disagreement is one edge or more"),
    "fom": (0.15, "rel", "", "the power (10 %) and 2^ENOB (0.1 bit: 7 %) tolerances combined; x2 fails (>100 % off)"),
}


def _pair(fig, corner, p, s, key, **extra):
    """A Pair of TOL[key]; a primary figure that was not measured (None) is nan: the pair fails."""
    tol, kind, unit, why = TOL[key]
    return Pair(fig, corner, math.nan if p is None else float(p), float(s), tol, kind, unit, why, extra=extra)


def pairs(prim: dict, sec: dict | None = None, corners=CI_CORNERS) -> list[Pair]:
    """Every dynamic cross-check from the primary (primary()) and the second runs
    (second_runs(); None: the checks on the primary's own stored records only: ENOB, SFDR,
    digital power, yield)."""
    doc, sims = prim["doc"], prim["sims"]
    b = doc["b"]
    fs = ab.conditions()["fs"]
    figs = doc["corners"]
    det = doc["detail"]
    cs = [c for c in corners if c in figs]
    plans = sine_plans(doc)
    out: list[Pair] = []

    def fit_of(key):
        co = key[0]
        pl = plans[key]
        codes = ab.sine_codes(sims[("sine", key)], b, pl, det[co]["search_levels"])
        return sine_second(codes, b, pl["n"], pl["m"])

    # ENOB and SFDR near Nyquist (row enob_nyq, every corner; datasheet SFDR near fs/2)
    sfdr_nyq = {c: {"sfdr_nyq": det[c]["nyq"]["sfdr_dbc"]} for c in cs}
    for c in sorted({"typ", worst_corner(figs, "enob_nyq_bit", "min", cs)} & set(cs)):
        s = fit_of((c, "nyq", 0.0))
        out.append(_pair("enob_nyq_bit", c, figs[c]["enob_nyq_bit"], s["enob_bit"], "enob", **s))
    for c in sorted({"typ", worst_corner(sfdr_nyq, "sfdr_nyq", "min", cs)} & set(cs)):
        s = fit_of((c, "nyq", 0.0))
        out.append(_pair("sfdr_nyq_dbc", c, det[c]["nyq"]["sfdr_dbc"], s["sfdr_dbc"], "sfdr", **s))
    enob_low = None
    if "typ" in cs:
        s = fit_of(("typ", "low", 0.0))
        enob_low = s["enob_bit"]
        out.append(_pair("enob_low_bit", "typ", figs["typ"]["enob_low_bit"], s["enob_bit"], "enob", **s))
        out.append(_pair("sfdr_dbc", "typ", figs["typ"]["sfdr_dbc"], s["sfdr_dbc"], "sfdr", **s))
        jk = [k for k in plans if k[2] > 0]
        for k in jk:
            s = fit_of(k)
            out.append(_pair("enob_nyq_jitter_bit", "typ", det["typ"]["nyq_jitter"]["enob_bit"], s["enob_bit"],
                             "enob", **s))

    # power: digital by a second reducer of the primary's raw current, analog by a second bench
    pw_corners = sorted({"typ", worst_corner(figs, "power_w", "max", cs)} & set(cs))
    p2 = {}
    for c in pw_corners:
        vdd = ab.corner_of(c)["vdd"]
        dg = digital_edge_power(sims[("dig", c)], vdd)
        out.append(_pair("p_digital_w", c, det[c]["p_digital_w"], dg["p_digital_w"], "p_digital",
                         periods=dg["periods"]))
        if sec and ("power", c) in sec:
            an = power_reduce(sec[("power", c)], vdd)
            out.append(_pair("p_analog_w", c, det[c]["p_analog_w"], an["p_analog_w"], "p_analog",
                             p_ref_w=an["p_ref_w"], c_clk_eq=an["c_clk_eq"]))
            p2[c] = an["p_analog_w"] + dg["p_digital_w"]
            out.append(_pair("power_w", c, figs[c]["power_w"], p2[c], "power"))
    if "typ" in p2 and enob_low is not None:
        out.append(_pair("fom_j", "typ", figs["typ"]["fom_j"], p2["typ"] / (2 ** enob_low * fs), "fom"))

    # input capacitance (typ)
    if sec and ("cin_ac", "typ") in sec:
        ca = cin_ac_reduce(sec[("cin_ac", "typ")])
        out.append(_pair("cin_f", "typ", figs["typ"]["cin_f"], ca["cin_f"], "cin", low=ca["low"], high=ca["high"]))

    # latency
    for c in cs:
        if sec and ("step", c) in sec:
            st = step_latency(sec[("step", c)], b, STEP_CODES, ab.corner_of(c)["vdd"])
            if c == "typ":
                lat = figs["typ"]["latency_cycles"]
            else:                               # the detail's latency, valid without a wrong code
                lat = det[c]["latency"] if det[c]["digital_mismatches"] == 0 else None
            out.append(_pair("latency_cycles", c, math.nan if lat is None else lat, st["latency"], "latency",
                             per_step=st["per_step"]))

    # linearity yield (typ)
    if "typ" in cs and "lin_yield_pct" in figs["typ"]:
        if figs["typ"]["lin_yield_pct"] is None:    # not measured (an undecided level): fails, names why
            why = det["typ"].get("not_measured", {}).get("lin_yield_pct", "not measured")
            out.append(Pair("lin_yield_pct", "typ", math.nan, math.nan, 1.0, "abs", "%", f"primary: {why}"))
            return out
        mc = det["typ"]["mc"]
        comp = mc["comp"]
        y = yield_second(det["typ"]["thresholds"], comp["sigma_raw"], comp["sigma_trim"], comp["step"],
                         det["typ"]["codes"], mc["n"])
        tol = 5 * y["se_diff_pct"]
        out.append(Pair("lin_yield_pct", "typ", float(figs["typ"]["lin_yield_pct"]), y["yield_pct"], tol, "abs", "%",
                        f"two independent Monte Carlo estimates of {y['n']} samples (seeds 11 and {y['seed']}): "
                        f"5 sigma of their difference, sqrt(2 p (1 - p) / n) = {y['se_diff_pct']:.2f} points; "
                        f"x2, a sign flip or min-for-max (min |DNL|: yield ~100 %, >15 points off) fails", extra=y))
    return out


def check_corners(doc: dict, corners=CI_CORNERS) -> dict:
    """The corners the second benches need: power at typ and the power row's worst corner among
    `corners`; latency at typ (its row's only corner; a step run costs ~110 CPU-s)."""
    cs = [c for c in corners if c in doc["corners"]]
    return dict(power=sorted({"typ", worst_corner(doc["corners"], "power_w", "max", cs)} & set(cs)),
                latency=[c for c in ("typ",) if c in cs])
