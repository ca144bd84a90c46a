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


def functional_calls(netlist, p, corner, vids, vrd=0.0, code=0, name="func"):
    c = conditions()
    T = 1 / c["fs"]
    pw = []
    for i, v in enumerate(vids):
        pw += [f"{i * T:.6g} {v:.6g}", f"{(i + 1) * T - 1e-12:.6g} {v:.6g}"]
    prm = base_params(netlist, p, corner, code)
    prm.update(vrd=vrd, tclk=T, vid_pwl=" ".join(pw), tstop=(len(vids) + 0.5) * T, tstep="1p")
    return ("tran_adc_comp.cir", tag(name, *corner, code), prm)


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
    prm.update(vrd=vrd, tstep="10p", span=span, nbis=nbis, **_bits_params(p, corner[2]))
    return ("tran_adc_comp_trim.cir", tag(name, *corner, vrd), prm)


def trim_reduce(sim) -> dict:
    d = sim.data("trim")
    codes = [int(round(c)) for c in d["code_index"]]
    thr = [float(x) for x in d["thr"]]
    return dict(codes=codes, thr=thr, shift=[t - thr[codes.index(0)] for t in thr])


def offset_calls(netlist, p, corner, runs, seed, *, vrd=0.0, trim=True, span=0.05, nbis=11,
                 name="mc", mismatch=True):
    """One Monte Carlo deck: `runs` runs, each bisecting the threshold in `nbis` decisions (raw
    offset); with `trim` each run is then calibrated (binary search of the trim code with the
    input at the ideal threshold) and its threshold bisected again (residual offset)."""
    prm = base_params(netlist, p, corner)
    prm["corner"] = corner_lib(corner[0], mismatch)
    prm.update(vrd=vrd, tstep="10p", span=span, nbis=nbis, runs=runs, seed=seed,
               trim=int(trim), cbits=p.trim_bits + 1, **_bits_params(p, corner[2]))
    return ("mc_adc_comp_offset.cir", tag(name, *corner, vrd, seed), prm)


def offset_reduce(sim) -> dict:
    d = sim.data("mc")
    return dict(raw=[float(x) for x in d["offs"]], trimmed=[float(x) for x in d["offt"]],
                codes=[int(round(x)) for x in d["codes"]])
