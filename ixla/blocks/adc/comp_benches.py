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
from ixla.sim.ngspice import run_many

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


def write_netlist(p: comp.CompParams | None = None, path: Path | None = None, **kw) -> Path:
    p = p or comp.design()
    path = Path(path or WORK / "netlists" / f"{comp.cell_name(p)}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(comp.spice(p, **kw))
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
    latch decision time (CLK 50 % to |lp - ln| = VDD/2) and the output time (CLK 50 % to
    OUTP = OUTN, when the output changes)."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    d = sim.data("tran")
    t, op, on = d["time"], d["v(outp)"], d["v(outn)"]
    lp, ln = d["v(xdut.lp)"], d["v(xdut.ln)"]
    out = []
    for i, v in enumerate(vids):
        tc = _cross(t, d["v(clk)"], vdd / 2, i * T + T / 4, (i + 1) * T)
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
    d = sim.data("trim")
    codes = [int(round(c)) for c in d["code_index"]]
    thr = [float(x) for x in d["thr"]]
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
    d = sim.data("mc")
    return dict(raw=[float(x) for x in d["offs"]], trimmed=[float(x) for x in d["offt"]],
                codes=[int(round(x)) for x in d["codes"]])


# ---------------------------------------------------------------- decision time, tau, metastability
REGEN_VIDS = [1e-3, 1e-4, 1e-5]
BIG = 0.02
TIGHT = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"


def decision_vids(q: float) -> list[float]:
    """+-1/4 LSB alternating, then each small input twice after a large input of the opposite
    sign and twice after one of the same sign (the previous decision may help or hurt: the
    slower of the two counts)."""
    v = [q / 4, -q / 4, q / 4, -q / 4]
    for a in REGEN_VIDS:
        v += [BIG, -a, -BIG, a, -BIG, -a, BIG, a]
    return v


def decision_calls(netlist, p, corner, name="dec"):
    return functional_calls(netlist, p, corner, decision_vids(lsb()), name=name, options=TIGHT, tstep="1p")


def _regen_tau(t, dl, t0, t1):
    """Regeneration time constant from the exponential growth of |lp - ln| between 2 and 60 mV."""
    m = (t >= t0) & (t <= t1)
    tt, y = t[m], np.abs(dl[m])
    i0 = np.argmax(y > 2e-3)
    i1 = np.argmax(y > 60e-3)
    if i1 <= i0 + 3:
        return float("nan")
    k = slice(i0, i1)
    return float(1 / np.polyfit(tt[k], np.log(y[k]), 1)[0])


def decision_reduce(sim, corner) -> dict:
    """Decision times at +-1/4 LSB (latch: CLK 50 % to |lp - ln| = VDD/2; output: to OUTP =
    OUTN); the regeneration time constant tau of the latch (growth of |lp - ln|, smallest inputs);
    for each small |vid| the slower of its four decisions; tau_in, the slope of that decision time
    against ln(1/|vid|) from 1 mV down to 10 uV; dv_meta, the input still unresolved at the end of
    the evaluation phase (T/2 after the rising edge) by t_latch = a - tau_in ln|vid|, extrapolated
    with the larger of tau and tau_in; the metastability error rate per sample 2 dv_meta / LSB
    (input uniform over the full scale, one threshold per LSB).  `wrong` counts decisions of the
    wrong sign among the small inputs (memory of the previous decision, ngspice has no noise)."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    q = lsb()
    vids = decision_vids(q)
    rows = functional_reduce(sim, corner, vids)
    d = sim.data("tran")
    t = d["time"]
    dl = d["v(xdut.lp)"] - d["v(xdut.ln)"]
    head = rows[:4]
    ok_q = all(r["bit"] == (1 if r["vid"] > 0 else 0) and r["full_swing"] for r in head)
    per = {}
    wrong = 0
    taus = []
    for i, r in enumerate(rows[4:], 4):
        if abs(r["vid"]) >= BIG:
            continue
        a = abs(r["vid"])
        tl = r["t_latch"] if r["t_latch"] is not None else float("inf")
        per[a] = max(per.get(a, 0.0), tl)
        wrong += int(r["bit"] != (1 if r["vid"] > 0 else 0))
        if a <= 1e-4:
            t0 = i * T + T / 2
            taus.append(_regen_tau(t, dl, t0, t0 + T / 2))
    amps = np.array(sorted(per))
    tls = np.array([per[a] for a in amps])
    fin = np.isfinite(tls)
    slope = np.polyfit(np.log(amps[fin]), tls[fin], 1)[0] if fin.sum() >= 2 else float("nan")
    tau_in = -float(slope)
    tau = float(np.nanmax(taus)) if taus else float("nan")
    ttau = max(tau, tau_in)
    # extrapolate from the slowest measured point along the steeper slope
    j = int(np.argmin(amps))
    if np.isfinite(tls[j]) and ttau > 0:
        dv_meta = float(amps[j] * np.exp((tls[j] - T / 2) / ttau))
    else:
        dv_meta = float(amps[j])                     # unresolved already at the smallest input
    return dict(corner=list(corner), correct_qlsb=ok_q,
                t_latch_qlsb=float(max(r["t_latch"] or np.inf for r in head)),
                t_out_qlsb=float(max(r["t_out"] or np.inf for r in head[1:])),
                tau=tau, tau_in=tau_in, dv_meta=dv_meta, p_meta=min(1.0, 2 * dv_meta / q),
                wrong_small=wrong, n_small=4 * len(REGEN_VIDS), t_latch_small={f"{a:.0e}": float(per[a]) for a in amps})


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
    each edge until the tap stays within 0.1 mV."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    d = sim.data("tran")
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
    CLK) averaged over whole periods after the first `first`; power at fs."""
    c = conditions()
    T, vdd = 1 / c["fs"], corner[2]
    d = sim.data("tran")
    t = d["time"]
    n = int(round((t[-1] - T / 2) / T)) - first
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
    Im(I_d / V_d) / w (per comparator; a node-to-ground C at each input gives C/2)."""
    c = conditions()
    T = 1 / c["fs"]
    f = c["fs"] * CIN_HARM / CIN_CYC
    d = sim.data("tran")
    t = d["time"]
    w = (t >= 2 * T + T / 2) & (t <= (2 + CIN_CYC) * T + T / 2)
    tt = t[w]
    ph = np.exp(-2j * np.pi * f * tt)
    vd = d["v(vid)"][w]
    idf = (d["iip"][w] - d["iin"][w]) / 2
    V = np.trapezoid(vd * ph, tt)
    I = np.trapezoid(idf * ph, tt)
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
    sid = float(sim.data("noise")["sid"][0])
    gm = float(sim.data("op")["gm"][0])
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
    The latch's own noise is not included (it is divided by the first stage's gain)."""
    c = conditions()
    T = 1 / c["fs"]
    d = sim.data("tran")
    t = d["time"]
    kt = K * (corner[1] + 273.15)
    gms = {m: d[f"@n.xdut.x{m.lower()}.nsg13_lv_nmos[gm]"] for m in NOISE_DEVS}
    sig = []
    for i in range(2, 6):
        t0 = i * T + T / 2
        te = _cross(t, np.abs(d["v(xdut.lp)"] - d["v(xdut.ln)"]), 0.05, t0, t0 + T / 2)
        w = (t >= t0) & (t <= te)
        gsig = np.trapezoid((gms["M1"][w] + gms["M2"][w]) / 2, t[w])
        var = sum(np.trapezoid(2 * kt * gamma * np.abs(g[w]), t[w]) for g in gms.values())
        sig.append(float(np.sqrt(var) / gsig))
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
FORMS = {
    # short: the typical corner and the slow corner (longest decision time: mos_ss, -40 C, 1.08 V)
    "short": dict(corners=[TYP, ("mos_ss", -40, 1.08)], mc_corners=[TYP], mc_runs=20, mc_chunk=10,
                  extremes=False, cin_all=False),
    # long: all 45 corners; Monte Carlo (200 runs) at the typical corner, the four process corners
    # at their harshest temperature/supply for offset (125 C or -40 C, see docs) and at the top slice
    # (input capacitance at the five process corners, 27 C, 1.2 V)
    "long": dict(corners=CORNERS, mc_corners=[TYP, ("mos_ss", -40, 1.08), ("mos_ff", 125, 1.32),
                                              ("mos_sf", -40, 1.08), ("mos_fs", 125, 1.32)],
                 mc_runs=200, mc_chunk=25, extremes=True, cin_all=False),
}
MC_SEED = 20261216


def characterize(form: str = "short", p: comp.CompParams | None = None, netlist: Path | None = None,
                 out: Path | None = None, corners=None) -> dict:
    """Run every comparator bench over the form's corners and reduce them (JSON-able dict)."""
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
        if f["cin_all"] or (co[1] == 27 and co[2] == 1.2 and (form == "long" or co == TYP)):
            for v in (0.0, vtop):
                add(("cin", co, v), cin_calls(n, p, co, v))
    add(("kick800", TYP), kick_calls(n, p, TYP, 800.0))
    for co in f["mc_corners"]:
        for k in range(0, f["mc_runs"], f["mc_chunk"]):
            add(("mc", co, 0.0, k), offset_calls(n, p, co, f["mc_chunk"], MC_SEED + k))
    if f["extremes"]:
        for k in range(0, f["mc_runs"], f["mc_chunk"]):
            add(("mc", TYP, vtop, k), offset_calls(n, p, TYP, f["mc_chunk"], MC_SEED + k, vrd=vtop))
    sims = dict(zip(keys, run_many(calls)))

    res = dict(form=form, cell=comp.cell_name(p), params=asdict(p), conditions=conditions(), lsb=q,
               corners={})
    for co in f["corners"]:
        key = f"{co[0]}/{co[1]}/{co[2]}"
        d = decision_reduce(sims[("dec", co)], co)
        funcs = {}
        for k_, s in sims.items():
            if k_[0] == "func" and k_[1] == co:
                scale = 1 if k_[2] == 0.0 else 4
                rows = functional_reduce(s, co, [k_[2] + scale * x for x in func_vids])
                funcs[k_[2]] = all(r["bit"] == (1 if x > 0 else 0) and r["full_swing"]
                                   for r, x in zip(rows, func_vids))
        g = gamma_reduce(sims[("gamma", co)], co)
        r = dict(decision=d, functional={f"{v:+.4f}": ok for v, ok in funcs.items()},
                 power=power_reduce(sims[("func", co, 0.0)], co),
                 kick=kick_reduce(sims[("kick", co)], co, conditions()["rtap"]),
                 noise=noise_reduce(sims[("ltv", co)], co, g))
        cins = {f"{k_[2]:+.4f}": cin_reduce(s, co, k_[2])["c_diff"] for k_, s in sims.items()
                if k_[0] == "cin" and k_[1] == co}
        if cins:
            r["cin"] = cins
        res["corners"][key] = r
    res["kick_800"] = kick_reduce(sims[("kick800", TYP)], TYP, 800.0)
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
        e.update(n=len(raw), sigma_raw=float(raw.std(ddof=1)), mean_raw=float(raw.mean()),
                 sigma_trim=float(tr.std(ddof=1)), mean_trim=float(tr.mean()),
                 max_code=int(max(abs(c) for c in e["codes"])),
                 code_range_sigma=float((2 ** p.trim_bits - 1) * _unit_estimate(e) / raw.std(ddof=1)),
                 shapiro_p_raw=_shapiro(raw), shapiro_p_trim=_shapiro(tr),
                 yield_trim=linearity_yield(float(tr.std(ddof=1)) / q, n=40_000))
    res["mc"] = mc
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
    p_target, from the slowest decision at the smallest input and the steeper of tau / tau_in."""
    small = {float(k): v for k, v in d["t_latch_small"].items()}
    a = min(small)
    ttau = max(x for x in (d["tau"], d["tau_in"]) if np.isfinite(x))
    dv = p_target * q / 2
    return float(small[a] + ttau * np.log(a / dv))


def report_md(res: dict) -> str:
    """Markdown tables of a characterize() result."""
    q = res["lsb"]
    lines = [f"Cell `{res['cell']}`, form `{res['form']}`, fs = {res['conditions']['fs'] / 1e6:g} MS/s, "
             f"VCM = {res['conditions']['vcm']} V, taps through {res['conditions']['rtap']:g} Ω, "
             f"{res['conditions']['cload'] * 1e15:g} fF on each output; LSB (B = 6) = {q * 1e3:.2f} mV.", "",
             "| corner (MOS/°C/V) | ±¼ LSB | end slices ±1 LSB | t_latch ¼ LSB (ps) | t_out ¼ LSB (ps) | τ (ps) "
             "| P_meta /sample | t_eval for 1e-6 (ps) | wrong small | E/conv (fJ) | P @ fs (µW) | E_clk (fJ) | kick peak (mV) | kick @ sample (µV) "
             "| Q_kick (fC) | noise σ (µV) | C_in diff (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, r in res["corners"].items():
        d, pw, k, n = r["decision"], r["power"], r["kick"], r["noise"]
        f = r["functional"]
        ext = [v for kk, v in f.items() if kk != "+0.0000"]
        cin = r.get("cin", {})
        lines.append(
            f"| {key} | {'ok' if f.get('+0.0000') and d['correct_qlsb'] else 'FAIL'} "
            f"| {('ok' if all(ext) else 'FAIL') if ext else '–'} "
            f"| {_e(d['t_latch_qlsb'], 1e12, '.0f')} | {_e(d['t_out_qlsb'], 1e12, '.0f')} | {_e(d['tau'], 1e12, '.1f')} "
            f"| {d['p_meta']:.1e} | {t_eval_needed(d, q) * 1e12:.0f} | {d['wrong_small']}/{d.get('n_small', 40)} | {pw['e_conv'] * 1e15:.0f} | {pw['p_fs'] * 1e6:.0f} "
            f"| {pw['e_clk'] * 1e15:.1f} | {k['vrp']['peak'] * 1e3:.2f} | {k['vrp']['at_sample'] * 1e6:.0f} "
            f"| {k['vrp']['q_edge'] * 1e15:.1f} | {n['sigma_n'] * 1e6:.0f} "
            f"| {' / '.join(f'{v * 1e15:.1f}' for v in cin.values()) if cin else '–'} |")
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
    return "\n".join(lines) + "\n"


def plot_hist(res: dict, png: Path, key: str | None = None) -> Path:
    """Histogram of the raw and the calibrated offset (the typical corner's Monte Carlo) with the
    Gaussian of the same mean and sigma, and the Shapiro-Wilk p-value."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    key = key or next(k for k in res["mc"] if k.startswith("mos_tt/27/1.2@+0.0"))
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
    """python -m ixla.blocks.adc.comp_benches [short|long]: run the benches, write
    build/results/adc_comp_<form>.json, the histogram docs/img/adc_comp_offset_hist.png (long form)
    and print the Markdown tables."""
    import sys
    from ixla import ROOT
    a = sys.argv[1:] if argv is None else argv
    form = a[0] if a else "short"
    if form not in FORMS:
        print(f"usage: python -m ixla.blocks.adc.comp_benches [short|long]", file=sys.stderr)
        return 2
    res = characterize(form, out=BUILD / "results" / f"adc_comp_{form}.json")
    if form == "long":
        plot_hist(res, ROOT / "docs" / "img" / "adc_comp_offset_hist.png")
    print(report_md(res))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
