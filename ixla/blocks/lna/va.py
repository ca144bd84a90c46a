"""Verilog-A view (lna_n<N>.va) of the LNA: a linear small-signal two-port with noise at the
design's bias, fitted to the transistor-level LNA simulated in ngspice (docs/lna_views.md).

    IN --[en]-- a --+-- Y(s) two-port (a, OUT) --- OUT          (all referred to GND)
                    `-- in = Ycor(s) en + iu  (to GND)

* Y(s): the LNA's Y-parameters between IN and OUT (VCC, IREF at their bias, AC-grounded) from
  ngspice .sp, 0.05-20 GHz, vector-fitted (common real/complex pole pairs, plus d + s e) and
  written as a state-space realisation: one internal node per state and per input port.
* Noise: the LNA's noise parameters Fmin, Rn, Yopt (ngspice .sp with noise, 50 ohm ports) give
  the input-referred ABCD noise sources: |en|^2 = 4kT Rn, correlated part of in = Ycor en,
  uncorrelated |iu|^2 = 4kT Gu (T: the bench temperature, as ngspice defines them).  |en|^2(f),
  |iu|^2(f) are non-negative sums of (w/W0)^2k and low-pass terms (independent white sources,
  shaped), Ycor(s) a real polynomial in s.
* DC: VCC draws the LNA's measured supply current (constant), IREF sits at its measured voltage
  through a resistor V(IREF)/IREF; IN and OUT carry no DC (deviations from the bias point).

The fit is checked by `check()`: the project's own benches sp_lna.cir / noise_lna.cir (stated
external match, 50 ohm ports) run once on the transistor-level LNA and once on the compiled model.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.lna import benches as lb
from ixla.kit import KitError
from ixla.blocks.lna.netlist import LnaParams, cell_name
from ixla.blocks.lna.netlist import pins as nl_pins
from ixla.sim.ngspice import SimError, op_value, read_op, render, run
from ixla.views.va import compile_va

KB = 1.380649e-23
Z0 = 50.0
W0 = 2 * np.pi * 1e9           # frequency normalisation of the realisation (rad/s)
FIT_Y = (0.05e9, 20e9)         # Y fit band
FIT_NOISE = (0.3e9, 6e9)       # noise-parameter fit band
BAND = (0.5e9, 3e9)            # check band
LIMITS = {"S21": 0.5, "NF": 0.5, "S11": 2.0}   # dB, max |model - transistor level| over BAND

REF_BENCH = """* sp_lna_dut: the LNA alone between 50 ohm ports (IN through a DC block, OUT direct), for
* the fit of its Verilog-A view: operating point, then S/Y and noise parameters.  The die alone:
* every ground pin on node 0, no package model (the view models the cell, not its package).
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk p1 in 1
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.control
set wr_vecnames
set wr_singlescale
op
print -i(vcc) v(iref) v(in) > op.txt
sp dec {{ppd}} {{fstart}} {{fstop}} 1
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin Rn SOpt
.endc
.end
"""


# ---------------------------------------------------------------- reference (transistor level)
def conditions(n: int | None = None) -> dict:
    """Bench conditions of the typical corner for lna_n<N> of the chosen design (other N: the
    design's values, IC scaled as lna_benches.write_cell does)."""
    dsg = lb.design()
    c = lb.spec()["corners"]["typ"]
    n = n or dsg["params"]["n"]
    kw = {k: v for k, v in dsg["params"].items() if k not in ("n",)}
    p = LnaParams(n=n, **kw)
    return dict(n=n, params=p, corner=lb.corner_block(c), temp=float(c["temp"]),
                vcc=round(dsg["vcc"] * c["supply"], 4), iref=p.iref, match=lb.match_netlist(dsg["match"]))


def die(params: LnaParams, cell: str) -> dict:
    """The benches' device under test as the die alone (every ground pin on node 0, no package):
    the Verilog-A view models the cell, and is fitted and proven at that level."""
    return lb.dut(params, cell, None)


def reference(n: int | None = None, netlist: Path | None = None, workdir: Path | None = None,
              ppd: int = 20) -> dict:
    """Simulate the transistor-level LNA alone: op (supply current, V(IREF)), S and noise
    parameters from 0.05 to 20 GHz.  Returns a dict of arrays (frequency, S (k,2,2), Y,
    nfmin_db, rn, sopt) and the op figures."""
    c = conditions(n)
    netlist = Path(netlist or lb.write_cell(c["n"]))
    wd = Path(workdir or BUILD / "sim" / f"va_{cell_name(c['n'])}")
    deck = render(REF_BENCH, netlist=netlist.resolve(), **die(c["params"], cell_name(c["n"])), corner=c["corner"],
                  temp=c["temp"], vcc=c["vcc"], iref=c["iref"], ppd=ppd, fstart=FIT_Y[0], fstop=FIT_Y[1])
    sim = run(deck, wd, "sp_lna_dut")
    where = sim.deck.parent / "op.txt"
    listing = read_op(sim.text("op.txt"), where)

    def op(name):
        return op_value(listing, name, where)
    d = sim.data("sp")
    f = d["frequency"].real
    s = np.stack([[d["S_1_1"], d["S_1_2"]], [d["S_2_1"], d["S_2_2"]]]).transpose(2, 0, 1)
    eye = np.eye(2)[None]
    y = np.linalg.solve(Z0 * (eye + s), eye - s)              # Y = (I+S)^-1 (I-S) / Z0
    y = np.linalg.inv(np.linalg.inv(y) - eye * np.array([[1, 0], [0, 0]])[None] /
                      (2j * np.pi * f[:, None, None] * 1.0))   # de-embed Cblk (1 F) at port 1
    return dict(f=f, S=s, Y=y, nfmin_db=d["NFmin"].real, rn=d["Rn"].real, sopt=d["SOpt"],
                nf_db=d["NF"].real, icc=op("-i(vcc)"), v_iref=op("v(iref)"), v_in=op("v(in)"),
                cond=c, netlist=str(netlist))


# ---------------------------------------------------------------- vector fitting
def _poles0(npairs: int, lo: float, hi: float) -> np.ndarray:
    b = np.logspace(np.log10(lo), np.log10(hi), npairs)
    return np.concatenate([[-x / 100 + 1j * x] for x in b])    # one per pair (upper half plane)


def _basis(s: np.ndarray, real: np.ndarray, cplx: np.ndarray) -> np.ndarray:
    cols = [1 / (s - p) for p in real]
    for p in cplx:
        cols += [1 / (s - p) + 1 / (s - np.conj(p)), 1j / (s - p) - 1j / (s - np.conj(p))]
    return np.array(cols).T


def _state_matrix(real, cplx):
    n = len(real) + 2 * len(cplx)
    a = np.zeros((n, n)); b = np.zeros(n)
    for i, p in enumerate(real):
        a[i, i] = p.real; b[i] = 1
    k = len(real)
    for p in cplx:
        a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
        b[k:k + 2] = [2, 0]
        k += 2
    return a, b


def _split(poles):
    real = np.array([p.real for p in poles if abs(p.imag) < 1e-9 * abs(p)])
    cplx = np.array([p for p in poles if p.imag > 1e-9 * abs(p)])
    return real, cplx


def vector_fit(s: np.ndarray, h: np.ndarray, npairs: int = 5, iters: int = 12,
               weight: np.ndarray | None = None):
    """Fit h[k, m] (m responses) ~ d_m + e_m s + sum_k r_km / (s - p_k) with common stable poles
    (Gustavsen-Semlyen).  s normalised.  Returns (real poles, complex poles (upper), coefficients
    [m, ncols] in the _basis order, d[m], e[m], rms relative error)."""
    kf, m = h.shape
    w = weight if weight is not None else 1 / np.maximum(np.abs(h), 1e-12)
    hi = np.abs(s.imag).max()
    real, cplx = np.array([]), _poles0(npairs, np.abs(s.imag).min(), hi)
    for _ in range(iters):
        phi = _basis(s, real, cplx)
        nb = phi.shape[1]
        # unknowns: per response (nb + 2), shared sigma residues nb
        rows, rhs = [], []
        for j in range(m):
            blk = np.zeros((kf, m * (nb + 2) + nb), complex)
            blk[:, j * (nb + 2): j * (nb + 2) + nb] = phi
            blk[:, j * (nb + 2) + nb] = 1
            blk[:, j * (nb + 2) + nb + 1] = s
            blk[:, m * (nb + 2):] = -h[:, j:j + 1] * phi
            rows.append(blk * w[:, j:j + 1])
            rhs.append(h[:, j] * w[:, j])
        a = np.vstack(rows); r = np.concatenate(rhs)
        A = np.vstack([a.real, a.imag]); R = np.concatenate([r.real, r.imag])
        sc = np.linalg.norm(A, axis=0); sc[sc == 0] = 1
        x = np.linalg.lstsq(A / sc, R, rcond=None)[0] / sc
        ct = x[m * (nb + 2):]
        am, bm = _state_matrix(real, cplx)
        z = np.linalg.eigvals(am - np.outer(bm, ct))
        z = np.where(z.real > 0, -np.conj(z), z)                 # flip unstable poles
        z = np.where(z.real == 0, z - 1e-3 * abs(z), z)
        real, cplx = _split(z)
    phi = _basis(s, real, cplx)
    nb = phi.shape[1]
    coef, d, e = np.zeros((m, nb)), np.zeros(m), np.zeros(m)
    err = []
    for j in range(m):
        a = np.column_stack([phi, np.ones(kf), s]) * w[:, j:j + 1]
        A = np.vstack([a.real, a.imag]); R = np.concatenate([(h[:, j] * w[:, j]).real, (h[:, j] * w[:, j]).imag])
        x = np.linalg.lstsq(A, R, rcond=None)[0]
        coef[j], d[j], e[j] = x[:nb], x[nb], x[nb + 1]
        err.append(np.abs(phi @ coef[j] + d[j] + e[j] * s - h[:, j]) / np.abs(h[:, j]))
    return real, cplx, coef, d, e, float(np.sqrt(np.mean(np.concatenate(err) ** 2)))


def eval_fit(s, real, cplx, coef, d, e):
    return _basis(s, real, cplx) @ coef.T + d[None] + np.outer(s, e)


# ---------------------------------------------------------------- noise fit
def noise_params(ref: dict) -> dict:
    """ABCD noise parameters from Fmin, Rn, Yopt: Rn, Ycor = Gcor + jBcor, Gu per frequency
    (ngspice's .sp: F at circuit temperature T, |en|^2 = 4kT Rn, |iu|^2 = 4kT Gu)."""
    fmin = 10 ** (ref["nfmin_db"] / 10)
    rn = ref["rn"]
    yopt = (1 - ref["sopt"]) / (1 + ref["sopt"]) / Z0
    gcor = (fmin - 1) / (2 * rn) - yopt.real
    gu = rn * (yopt.real ** 2 - gcor ** 2)
    return dict(rn=rn, ycor=gcor - 1j * yopt.imag, gu=gu)


LP_HZ = (0.1e9, 0.3e9, 1.0e9)   # low-pass corners of the extra noise terms (shunt bias/feedback R)


def _noise_basis(f: np.ndarray, order: int) -> list[tuple]:
    """Terms of a noise PSD: ('w', k) = (w/W0)^2k, ('lp', fa) = 1 / (1 + (f/fa)^2)."""
    return [("w", k) for k in range(order + 1)] + [("lp", fa) for fa in LP_HZ]


def _term(t, f):
    wn = f / (W0 / 2 / np.pi)
    return wn ** (2 * t[1]) if t[0] == "w" else 1 / (1 + (f / t[1]) ** 2)


def _nnls_psd(f, y, order):
    """Non-negative least squares, relative error, of the PSD y(f) on _noise_basis."""
    from scipy.optimize import nnls
    terms = _noise_basis(f, order)
    a = np.column_stack([_term(t, f) for t in terms]) / y[:, None]
    x, _ = nnls(a, np.ones_like(y))
    return [[t[0], float(t[1]), float(c)] for t, c in zip(terms, x) if c > 0]


def fit_noise(ref: dict, order: int = 2) -> dict:
    """Noise model over FIT_NOISE: |en|^2, |iu|^2 (V^2/Hz, A^2/Hz) as non-negative sums
    of (w/W0)^2k and low-pass terms (each an independent white source, shaped), and the
    correlation admittance Ycor(s) = sum yk s^k (s = jw/W0, real yk)."""
    f = ref["f"]
    m = (f >= FIT_NOISE[0]) & (f <= FIT_NOISE[1])
    np_ = noise_params(ref)
    tk = ref["cond"]["temp"] + 273.15       # ngspice's Rn, Gu are 4kT-normalised at circuit T
    e = _nnls_psd(f[m], 4 * KB * tk * np_["rn"][m], order)
    u = _nnls_psd(f[m], 4 * KB * tk * np.maximum(np_["gu"][m], 1e-9), order)
    sn = 1j * f[m] / (W0 / 2 / np.pi)
    a = np.column_stack([sn ** k for k in range(order + 2)]) / np.abs(np_["ycor"][m])[:, None]
    A = np.vstack([a.real, a.imag])
    r = np_["ycor"][m] / np.abs(np_["ycor"][m])
    y = np.linalg.lstsq(A, np.concatenate([r.real, r.imag]), rcond=None)[0]
    return dict(en=e, iu=u, ycor=y.tolist(), tk=tk)


def noise_model(nf: dict, f: np.ndarray) -> dict:
    wn = f / (W0 / 2 / np.pi)
    en2 = sum(c * _term((k, p), f) for k, p, c in nf["en"])
    iu2 = sum(c * _term((k, p), f) for k, p, c in nf["iu"])
    ycor = sum(c * (1j * wn) ** k for k, c in enumerate(nf["ycor"]))
    return dict(rn=en2 / (4 * KB * nf["tk"]), gu=iu2 / (4 * KB * nf["tk"]), ycor=ycor)


def nf50(npar: dict, ys: complex = 1 / Z0) -> np.ndarray:
    """F (dB) at source admittance ys from Rn, Ycor, Gu."""
    f = 1 + (npar["gu"] + npar["rn"] * np.abs(npar["ycor"] + ys) ** 2) / np.real(ys)
    return 10 * np.log10(f)


# ---------------------------------------------------------------- model
@dataclass
class LnaModel:
    n: int
    real: np.ndarray
    cplx: np.ndarray
    coef: np.ndarray           # [4, nb] for Y11, Y12, Y21, Y22
    d: np.ndarray
    e: np.ndarray
    noise: dict
    icc: float
    v_iref: float
    iref: float
    info: dict = field(default_factory=dict)

    def y(self, f: np.ndarray) -> np.ndarray:
        h = eval_fit(1j * f / (W0 / 2 / np.pi), self.real, self.cplx, self.coef, self.d, self.e)
        return h.reshape(-1, 2, 2)


def fit(ref: dict, npairs: int = 6) -> LnaModel:
    f = ref["f"]
    m = (f >= FIT_Y[0] * (1 - 1e-9)) & (f <= FIT_Y[1] * (1 + 1e-9))
    s = 1j * f[m] / (W0 / 2 / np.pi)
    h = ref["Y"][m].reshape(-1, 4)
    # weight: each Y_ij relative to its own magnitude, twice as hard in the LNA band
    w = 1 / np.maximum(np.abs(h), 1e-9)
    w[(f[m] >= 0.3e9) & (f[m] <= 5e9)] *= 2
    real, cplx, coef, d, e, rms = vector_fit(s, h, npairs=npairs, weight=w)
    nz = fit_noise(ref)
    c = ref["cond"]
    return LnaModel(c["n"], real, cplx, coef, d, e, nz, ref["icc"], ref["v_iref"], c["iref"],
                    info=dict(y_fit_rms=rms, vcc=c["vcc"], temp=c["temp"], v_in=ref["v_in"],
                              ic=c["params"].ic, netlist=ref["netlist"]))


def _g(x: float) -> str:
    return f"{x:.10e}"


def va_text(m: LnaModel) -> str:
    name = cell_name(m.n)
    nb = len(m.real) + 2 * len(m.cplx)
    states = [f"x{k}_{j}" for j in (1, 2) for k in range(nb)]
    nz = m.noise
    lines = [
        f"// {name}: small-signal Verilog-A model of the cascode LNA at its bias (ixla.blocks.lna.va).",
        f"// Fitted to the transistor-level {name} (typ corner, {m.info['temp']:g} C, VCC {m.info['vcc']:g} V,",
        f"// IREF {m.iref * 1e6:.4g} uA): Y(s) 0.05-20 GHz ({len(m.real)} real poles, {len(m.cplx)} complex pairs,",
        f"// rms rel. error {m.info['y_fit_rms']:.2e}); noise Fmin/Rn/Yopt 0.3-6 GHz as input-referred en, in.",
        "// IN, OUT: no DC (deviations from the bias point).  VCC draws the supply current; IREF sits",
        "// at its bias voltage through V(IREF)/IREF.  Noise sources are absolute PSDs (fixed, not",
        "// scaled with $temperature).",
        '`include "disciplines.vams"',
        "",
        f"module {name}(IN, OUT, VCC, GND, IREF);",
        "    inout IN, OUT, VCC, GND, IREF;",
        "    electrical IN, OUT, VCC, GND, IREF;",
        "    electrical a, ne, " + ", ".join(_noise_nodes("en", nz["en"]) + _noise_nodes("iu", nz["iu"])
                                           + [f"dy{k}" for k in range(len(nz["ycor"]))]) + ";",
        "    electrical " + ", ".join(states) + ";",
        f"    parameter real icc = {_g(m.icc)};      // A, supply current at VCC {m.info['vcc']:g} V",
        f"    parameter real riref = {_g(m.v_iref / m.iref)};   // ohm, V(IREF)/IREF at the bias",
        f"    parameter real w0 = {_g(W0)};   // rad/s, time normalisation of the states",
        "    parameter integer noise_on = 1 from [0:1];",
        "",
        "    analog begin",
        "        // bias pins",
        "        I(VCC, GND) <+ icc + V(VCC, GND) * 1.0e-9;",
        "        I(IREF, GND) <+ V(IREF, GND) / riref;",
        "        // input-referred noise: en in series IN-a, in = Ycor(s) en + iu from a to GND",
    ]
    en_lines, en_expr = _noise_sum("en", nz["en"])
    iu_lines, iu_expr = _noise_sum("iu", nz["iu"])
    lines += en_lines + iu_lines
    lines.append(f"        V(ne, GND) <+ {en_expr};")
    # derivative chain of ne for Ycor: dy0 = ne, dy(k) = d/dt dy(k-1) / w0
    lines.append("        V(dy0, GND) <+ V(ne, GND);")
    for k in range(1, len(nz["ycor"])):
        lines.append(f"        V(dy{k}, GND) <+ ddt(V(dy{k - 1}, GND)) / w0;")
    lines.append("        V(IN, a) <+ V(ne, GND);")
    ic_terms = [f"({_g(c)}) * V(dy{k}, GND)" for k, c in enumerate(nz["ycor"])]
    lines.append(f"        I(a, GND) <+ {' + '.join(ic_terms)} + {iu_expr};")
    # states
    lines.append("        // Y(s) state-space realisation, inputs v1 = V(a), v2 = V(OUT)")
    for j, vin in ((1, "V(a, GND)"), (2, "V(OUT, GND)")):
        k = 0
        for p in m.real:
            lines.append(f"        I(x{k}_{j}, GND) <+ ddt(V(x{k}_{j}, GND)) / w0 - ({_g(p.real)}) * V(x{k}_{j}, GND) - {vin};")
            k += 1
        for p in m.cplx:
            a_, b_ = p.real, p.imag
            lines.append(f"        I(x{k}_{j}, GND) <+ ddt(V(x{k}_{j}, GND)) / w0 - ({_g(a_)}) * V(x{k}_{j}, GND)"
                         f" - ({_g(b_)}) * V(x{k + 1}_{j}, GND) - 2 * {vin};")
            lines.append(f"        I(x{k + 1}_{j}, GND) <+ ddt(V(x{k + 1}_{j}, GND)) / w0 + ({_g(b_)}) * V(x{k}_{j}, GND)"
                         f" - ({_g(a_)}) * V(x{k + 1}_{j}, GND);")
            k += 2
    # outputs: Y_ij = coef . states_j + d + e s
    for i, port in ((1, "a"), (2, "OUT")):
        terms = []
        for j, vin in ((1, "V(a, GND)"), (2, "V(OUT, GND)")):
            r = 2 * (i - 1) + (j - 1)
            terms += [f"({_g(c)}) * V(x{k}_{j}, GND)" for k, c in enumerate(m.coef[r])]
            terms += [f"({_g(m.d[r])}) * {vin}", f"({_g(m.e[r])}) * ddt({vin}) / w0"]
        lines.append(f"        I({port}, GND) <+ " + "\n            + ".join(terms) + ";")
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def _noise_nodes(tag: str, terms: list) -> list[str]:
    out = []
    for i, (kind, p, _) in enumerate(terms):
        out.append(f"{tag}{i}")
        if kind == "w":
            out += [f"{tag}{i}d{j}" for j in range(1, int(p) + 1)]
    return out


def _noise_sum(tag: str, terms: list) -> tuple[list[str], str]:
    """Lines of independent white sources shaped per term, and the expression of their sum:
    ('w', k): k-th normalised time derivative of a white node voltage (PSD c (w/W0)^2k);
    ('lp', fa): white current into 1 ohm || 1/(2 pi fa) F -> PSD c / (1 + (f/fa)^2)."""
    lines, expr = [], []
    for i, (kind, p, c) in enumerate(terms):
        n = f"{tag}{i}"
        if kind == "w":
            lines.append(f"        I({n}, GND) <+ V({n}, GND);")
            last = n
            for j in range(1, int(p) + 1):
                lines.append(f"        V({n}d{j}, GND) <+ ddt(V({last}, GND)) / w0;")
                last = f"{n}d{j}"
            expr.append(f"V({last}, GND)")
        else:
            lines.append(f"        I({n}, GND) <+ V({n}, GND) + ddt(V({n}, GND)) / {_g(2 * np.pi * p)};")
            expr.append(f"V({n}, GND)")
        lines.append(f'        I({n}, GND) <+ white_noise(noise_on * {_g(c)}, "{n}");')
    return lines, " + ".join(expr) or "0"


# ---------------------------------------------------------------- writer
def write(n: int | None = None, outdir: Path | None = None, do_compile: bool = True,
          netlist: Path | None = None) -> tuple[Path, LnaModel]:
    """Simulate, fit, write build/cells/lna_n<N>/lna_n<N>.va (+ .osdi, + fit json)."""
    ref = reference(n, netlist)
    m = fit(ref)
    out = Path(outdir or BUILD / "cells" / cell_name(m.n))
    out.mkdir(parents=True, exist_ok=True)
    va = out / f"{cell_name(m.n)}.va"
    tmp = va.with_suffix(".va.tmp")
    tmp.write_text(va_text(m))
    tmp.replace(va)
    if do_compile:
        osdi = compile_va(va)
        wrapper(m.n, osdi, out / f"{cell_name(m.n)}_va.spice")
    return va, m


def wrapper(n: int, osdi: Path, path: Path, params: LnaParams | None = None) -> Path:
    """A netlist defining subckt lna_n<N> (same pins as the transistor-level cell) around the
    compiled model, loadable by any bench that includes the cell's netlist.  The model has one
    ground terminal: with split grounds it sits on GNDB and GNDRF joins it through 1 mohm (the
    view is fitted with both grounds on one node; it does not separate them)."""
    name = cell_name(n)
    pins = nl_pins(params) if params is not None else nl_pins(conditions(n)["params"])
    gnd = "GNDB" if "GNDB" in pins else "GND"
    tie = "".join(f"Rtie_{p} {p} {gnd} 1e-3\n" for p in pins if p.startswith("GND") and p != gnd)
    path.write_text(
        f"* {name} as its Verilog-A model ({osdi.name}), same pins as the transistor-level cell\n"
        f".control\npre_osdi {Path(osdi).resolve()}\n.endc\n"
        f".model {name}_va {name}\n"
        f".subckt {name} {' '.join(pins)}\nN1 IN OUT VCC {gnd} IREF {name}_va\n" + tie
        # the benches' .nodeset names internal nodes of the transistor-level cell: give them a
        # harmless home (1 Mohm to ground), so the same bench text runs on either netlist
        + "".join(f"Rdummy_{x} {x} {gnd} 1e6\n" for x in ("nr", "nb", "x1", "col"))
        + f".ends {name}\n")
    return path


# ---------------------------------------------------------------- check
@dataclass
class Check:
    f: np.ndarray
    ref: dict        # s21_db, s11_db, nf_db (transistor level)
    va: dict
    f_nf: np.ndarray

    def dev(self) -> dict:
        return {"S21": float(np.max(np.abs(self.va["s21_db"] - self.ref["s21_db"]))),
                "S11": float(np.max(np.abs(self.va["s11_db"] - self.ref["s11_db"]))),
                "NF": float(np.max(np.abs(self.va["nf_db"] - self.ref["nf_db"]))),
                "NF_sp": float(np.max(np.abs(self.va["nf_sp_db"] - self.ref["nf_sp_db"]))),
                "NFmin": float(np.max(np.abs(self.va["nfmin_db"] - self.ref["nfmin_db"]))),
                "Rn_rel": float(np.max(np.abs(self.va["rn"] / self.ref["rn"] - 1)))}

    @property
    def ok(self) -> bool:
        d = self.dev()
        return all(d[k] <= v for k, v in LIMITS.items())

    def table(self) -> str:
        rows = ["| f (GHz) | S21 tr (dB) | S21 va | dS21 | S11 tr (dB) | S11 va | dS11 | NF tr (dB) | NF va | dNF |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for i, f in enumerate(self.f):
            r, v = self.ref, self.va
            rows.append(f"| {f / 1e9:.2f} | {r['s21_db'][i]:.3f} | {v['s21_db'][i]:.3f} | {v['s21_db'][i] - r['s21_db'][i]:+.3f} "
                        f"| {r['s11_db'][i]:.2f} | {v['s11_db'][i]:.2f} | {v['s11_db'][i] - r['s11_db'][i]:+.2f} "
                        f"| {r['nf_db'][i]:.3f} | {v['nf_db'][i]:.3f} | {v['nf_db'][i] - r['nf_db'][i]:+.3f} |")
        d = self.dev()
        rows.append("")
        rows.append(f"max |deviation| 0.5-3 GHz: S21 {d['S21']:.3f} dB (limit {LIMITS['S21']}), "
                    f"S11 {d['S11']:.3f} dB (limit {LIMITS['S11']}), NF (.noise) {d['NF']:.3f} dB "
                    f"(limit {LIMITS['NF']}), NF (.sp) {d['NF_sp']:.3f} dB, NFmin {d['NFmin']:.3f} dB, Rn {100 * d['Rn_rel']:.1f} %: {'PASS' if self.ok else 'FAIL'}")
        return "\n".join(rows) + "\n"


def _bench_pair(netlist: Path, cell: str, c: dict, wd: Path, npts: int) -> dict:
    base = dict(netlist=Path(netlist).resolve(), cell=cell, corner=c["corner"], temp=c["temp"], **die(c["params"], cell),
                vcc=c["vcc"], iref=c["iref"], match=c["match"], fstart=BAND[0], fstop=BAND[1], npts=npts)
    sp = run(render("sp_lna.cir", sweep="lin", **base), wd / "sp", "sp_lna")
    d = sp.data("sp")
    no = run(render("noise_lna.cir", **base), wd / "noise", "noise_lna")
    dn = no.data("noise")
    return dict(f=d["frequency"].real, s21_db=20 * np.log10(np.abs(d["S_2_1"])), nfmin_db=np.real(d["NFmin"]), rn=np.real(d["Rn"]),
                s11_db=20 * np.log10(np.abs(d["S_1_1"])), nf_sp_db=np.real(d["NF"]),
                nf_db=lb.nf_from_noise(dn, c["temp"]), f_nf=dn["frequency"].real)


def check(n: int | None = None, osdi: Path | None = None, netlist: Path | None = None,
          npts: int = 11, workdir: Path | None = None) -> Check:
    """Same benches (sp_lna.cir, noise_lna.cir: stated match, 50 ohm, typ corner) on the
    transistor-level netlist and on the compiled model; 0.5-3 GHz."""
    c = conditions(n)
    name = cell_name(c["n"])
    wd = Path(workdir or BUILD / "sim" / f"va_check_{name}")
    wd.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist or lb.write_cell(c["n"]))
    if osdi is None:
        va, _ = write(c["n"], outdir=wd, netlist=netlist)
        osdi = va.with_suffix(".osdi")
    r = _bench_pair(netlist, name, c, wd / "tr", npts)
    v = _bench_pair(wrapper(c["n"], Path(osdi), wd / f"{name}_va.spice", c["params"]), name, c, wd / "va", npts)
    return Check(r["f"], r, v, r["f_nf"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.va",
                                 description="write and compile lna_n<N>.va; optionally check it")
    ap.add_argument("--n", type=int, default=None, help="default: the design's N")
    ap.add_argument("--outdir", default=None)
    ap.add_argument("--check", action="store_true", help="also compare with the transistor level")
    ap.add_argument("--report", default=None, help="write the check table here (Markdown)")
    a = ap.parse_args(argv)
    try:
        va, m = write(a.n, Path(a.outdir) if a.outdir else None)
        print(f"{va}: {len(m.real)} real poles + {len(m.cplx)} pairs, Y fit rms {m.info['y_fit_rms']:.2e}")
        if a.check:
            r = check(m.n, va.with_suffix(".osdi"))
            t = r.table()
            print(t)
            if a.report:
                Path(a.report).parent.mkdir(parents=True, exist_ok=True)
                Path(a.report).write_text(f"# {cell_name(m.n)}.va vs transistor level\n\n" + t)
            return 0 if r.ok else 1
    except (ValueError, KitError, SimError) as e:
        print(f"lna_va: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.lna.va", main))
