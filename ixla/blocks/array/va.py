"""Verilog-A view (<cell>.va) of an npn13G2 array: a linear small-signal noise-and-gain model
at one bias, extracted from the kit's VBIC model in ngspice, compiled to OSDI by openvaf.

Topology (per array; all element values per unit, scaled by the number of parallel units n):

    B --rbx-- bx --rbi-- bi --[g_pi || c_pi || 2qIB]-- ei --re-- E
                  |       `--c_mu--.                   |
                  `------c_bcx-----+- ci --rc-- C      |
    ci --[gm*V(bi,ei) || g_o || 2qIC]------------------'
    ci --c_cs-- si --[r_sub || c_sub]-- SUB ;  B--c_beo--E ;  B--c_bco--C

Thermal noise 4kT/R on rbx, rbi, re, rc, r_sub (T = simulator temperature, as ngspice's VBIC).
How the values are obtained (see docs/va_model.md):
  * .op (benches/op_hbt_array.cir): one kit unit held at IC/N and VCE by a servo gives IC, IB,
    gm, g_pi, gx = 1/rbi (bias-modulated), the junction+diffusion capacitances and its
    self-heating rise; the array itself, same servo, gives the terminal VBE for the AC bench.
  * the kit's VBIC card (read, not retyped): rbx, re, rbp, the B-E/B-C overlap capacitances
    cbeo/cbco and the substrate network Rsub||Csub, temperature-scaled to the unit's temperature.
  * .sp (benches/sp_va_vs_hbt_array.cir): Y-parameters of N kit units at that bias; the reactive
    elements (c_pi, c_mu, c_bcx, c_cs), gm, g_o and the collector resistance rc (VBIC's rcx plus
    the quasi-saturating rci) are fitted to them from 0.3 to 10 GHz, the rest stays fixed.
  * if the layout helper's build/cells/<cell>/<cell>.spice exists, the series resistance its
    straps add at B, E and C is read from Z(layout) - Z(kit units) and enters rb/re/rc and noise.
The model has no DC: node voltages are deviations from the bias point (see docs/va_model.md).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.kit import KitError, ngspice_dir
from ixla.sim.ngspice import SimError, render, run, write_atomic
from ixla.views.va import compile_va, parse_si

KB = 1.380649e-23
QE = 1.602176634e-19
UNIT = "npn13G2 Nx=1 le=0.9u we=0.07u"
N_MAX = 1024
FIT_BAND = (3e8, 1e10)
LFEED, CBLOCK = 1e-3, 1e-6      # bench bias feeds and DC blocks, de-embedded from Y


def cell_name(n: int) -> str:
    return f"hbt_array_n{n}"


def check_n(n) -> int:
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 1 <= n <= N_MAX:
        raise ValueError(f"N must be an integer from 1 to {N_MAX}, got {n!r}")
    return int(n)


def default_ic(n: int) -> float:
    """The LNA's per-unit bias (0.25 mA per unit: 4 mA for N = 16) times N."""
    return 0.25e-3 * n


# ---------------------------------------------------------------- DUT netlists
def layout_netlist(n: int) -> Path | None:
    p = BUILD / "cells" / cell_name(n) / f"{cell_name(n)}.spice"
    return p if p.is_file() else None


def kit_array_subckt(n: int) -> tuple[str, str]:
    """N parallel kit units as a subckt (C B E SUB): the reference when no layout netlist exists."""
    name = f"{cell_name(n)}_kitunits"
    body = "\n".join(f"XQ{i} C B E SUB {UNIT}" for i in range(n))
    return f".subckt {name} C B E SUB\n{body}\n.ends {name}", name


def dut(n: int, source) -> tuple[str, str]:
    """(include text, subckt name) of the transistor-level array: source 'kit' (N kit units),
    'layout' (the layout helper's build/cells netlist) or a path to a netlist that defines
    subckt hbt_array_n<N> (C B E SUB)."""
    if source == "kit":
        return kit_array_subckt(n)
    p = layout_netlist(n) if source == "layout" else Path(source)
    if p is None or not p.is_file():
        raise KitError(f"no array netlist {p or BUILD / 'cells' / cell_name(n)}")
    return f".include {p.resolve()}", cell_name(n)


# ---------------------------------------------------------------- kit model card
@lru_cache(maxsize=8)
def card(corner: str = "hbt_typ") -> dict:
    """Per-unit (Nx=1) VBIC values of npn13G2 read from the kit's model files at a corner."""
    d = ngspice_dir() / "models"
    lib = (d / "cornerHBT.lib").read_text(errors="replace")
    m = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}", lib, re.M | re.S | re.I)
    if not m:
        raise KitError(f"corner {corner} not in cornerHBT.lib")
    env = {k: float(v) for k, v in re.findall(r"\.param\s+(\w+)\s*=\s*([-\d.eE+]+)", m.group(1))}
    inc = re.search(r"\.include\s+(\S+)", m.group(1)).group(1)
    mod = (d / inc).read_text(errors="replace")
    start = mod.index(".subckt npn13G2 ")
    sub = mod[start:mod.index(".ends", start)]
    env["Nx"] = 1.0

    def ev(expr: str) -> float:
        return float(eval(expr.strip().strip("'").replace("^", "**"), {"__builtins__": {}}, env))
    out = {}
    for k in ("tnom", "re", "rbx", "rbi", "rbp", "rcx", "rci", "cbeo", "cbco", "xre", "xrb"):
        mm = re.search(rf"^\+\s*{k}\s*=\s*('[^']*'|\S+)", sub, re.M | re.I)
        out[k] = ev(mm.group(1))
    for k, elem in (("rsub", "Rsub"), ("csub", "Csub")):
        mm = re.search(rf"^{elem}\s+\S+\s+\S+\s+[RC]\s*=\s*('[^']*'|\S+)", sub, re.M)
        out[k] = ev(mm.group(1))
    return out


# ---------------------------------------------------------------- hybrid-pi network in numpy
# nodes: 0 B, 1 C (ports); 2 bx, 3 bi, 4 ei, 5 ci, 6 si; E and SUB are ground (-1)
_NOISY = (("rbx", 0, 2), ("rbi", 2, 3), ("re", 4, -1), ("rc", 1, 5), ("rsub", 6, -1))


def _yfull(p: dict, w: float) -> np.ndarray:
    Y = np.zeros((7, 7), complex)

    def add(a, b, y):
        for i, j, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i >= 0 and j >= 0:
                Y[i, j] += s * y
    jw = 1j * w
    for k, a, b in _NOISY:
        add(a, b, 1 / p[k])
    add(3, 4, p["gpi"] + jw * p["cpi"])
    add(3, 5, jw * p["cmu"])
    add(2, 5, jw * p["cbcx"])
    add(0, -1, jw * p["cbeo"])
    add(0, 1, jw * p["cbco"])
    add(5, 4, p["go"])
    add(5, 6, jw * p["ccs"])
    add(6, -1, jw * p["csub"])
    Y[5, 3] += p["gm"]; Y[5, 4] -= p["gm"]; Y[4, 3] -= p["gm"]; Y[4, 4] += p["gm"]
    return Y


def network_y(p: dict, f: np.ndarray) -> np.ndarray:
    """2-port Y (E and SUB grounded) of the element set p (array totals) at frequencies f."""
    out = []
    for fr in f:
        Y = _yfull(p, 2 * np.pi * fr)
        e, i = [0, 1], [2, 3, 4, 5, 6]
        Yii = np.linalg.inv(Y[np.ix_(i, i)])
        out.append(Y[np.ix_(e, e)] - Y[np.ix_(e, i)] @ Yii @ Y[np.ix_(i, e)])
    return np.array(out)


def fit_elements(p0: dict, f: np.ndarray, yref: np.ndarray, free=("cpi", "cmu", "cbcx", "ccs",
                                                                  "gm", "go", "rc")) -> tuple[dict, float]:
    """Least-squares fit (log-scaled, each Y_ij normalised to its mean magnitude) of the free
    elements; returns the element set and the rms normalised residual."""
    from scipy.optimize import least_squares
    scale = np.abs(yref).mean(axis=0)

    def resid(x):
        p = dict(p0); p.update(zip(free, np.exp(x)))
        r = (network_y(p, f) - yref) / scale
        return np.concatenate([r.real.ravel(), r.imag.ravel()])
    sol = least_squares(resid, np.log([p0[k] for k in free]), x_scale=1.0)
    p = dict(p0); p.update(zip(free, np.exp(sol.x)))
    return p, float(np.sqrt(np.mean(sol.fun ** 2)))


# ---------------------------------------------------------------- ngspice runs
def _opv(log: str) -> dict:
    return {k: float(v) for k, v in re.findall(r"(\w+)=([-+\dEe.]+)", "\n".join(
        l for l in log.splitlines() if l.startswith("OPV")))}


def read_sp(path: Path, text: str | None = None) -> dict:
    """wrdata of complex vectors (each name printed twice, re and im) -> dict of arrays;
    text: the file's content when already read (a Sim's own copy)."""
    if text is None:
        if not path.is_file():
            raise SimError(f"ngspice wrote no {path}")
        text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise SimError(f"{path}: empty data file")
    names = lines[0].split()
    arr = np.array([l.split() for l in lines[1:] if l.strip()], float)
    out, j = {"frequency": arr[:, 0]}, 1
    while j < len(names):
        out[names[j]] = arr[:, j] + 1j * arr[:, j + 1]
        j += 2
    return out


def operating_point(n: int, ic: float, vce: float, temp: float, corner: str, source: str,
                    workdir: Path) -> dict:
    inc, name = dut(n, source)
    deck = render("op_hbt_array.cir", corner=corner, temp=temp, ic=ic, ic_unit=ic / n, vce=vce,
                  dut_include=inc, dut_line=f"Xa cda ba ea sa {name}")
    return _opv(run(deck, workdir, "op_hbt_array").log)


def sp_run(workdir: Path, dut_include: str, dut_line: str, vbe: float, vce: float, temp: float,
           corner: str, pre: str = "", sweep: str = "dec 20 1e8 2e10") -> dict:
    deck = render("sp_va_vs_hbt_array.cir", corner=corner, temp=temp, vbe=vbe, vce=vce,
                  dut_include=dut_include, dut_line=dut_line, pre=pre, sweep=sweep, lfeed=LFEED,
                  cblock=CBLOCK)
    sim = run(deck, workdir, "sp_va_vs_hbt_array")
    d = read_sp(workdir / "sp.dat", sim.text("sp.dat"))
    y = np.stack([[d["Y_1_1"], d["Y_1_2"]], [d["Y_2_1"], d["Y_2_2"]]]).transpose(2, 0, 1)
    jw = 2j * np.pi * d["frequency"].real[:, None, None]
    eye = np.eye(2)[None]
    # de-embed: series DC blocks at the ports, then the shunt feeds at the device pins
    d["Y_bench"] = y
    d["Y"] = np.linalg.inv(np.linalg.inv(y) - eye / (jw * CBLOCK)) - eye / (jw * LFEED)
    d["log"] = sim.log
    return d


def array_sp(n, ic, vce, temp, corner, source, workdir: Path) -> tuple[dict, dict]:
    """(operating point, sp data) of the transistor-level array biased at IC total and VCE."""
    tag = source if source == "kit" else "layout"
    op = operating_point(n, ic, vce, temp, corner, source, workdir / f"op_{tag}")
    inc, name = dut(n, source)
    sp = sp_run(workdir / f"sp_{tag}", inc, f"Xd c b 0 0 {name}", op["a_vbe"], vce, temp,
                corner)
    return op, sp


# ---------------------------------------------------------------- extraction
@dataclass
class Extraction:
    n: int
    ic: float
    vce: float
    temp: float
    corner: str
    unit: dict            # per-unit element values (S, F, ohm) and currents
    strap: dict           # array-level series resistance of the straps (ohm)
    info: dict = field(default_factory=dict)


def extract(n: int, ic: float | None = None, vce: float = 1.0, temp: float = 27.0,
            corner: str = "hbt_typ", workdir: Path | None = None,
            straps: str = "auto") -> Extraction:
    """Element values of the array at (IC total, VCE, temperature) from the kit model (see module
    docstring).  straps: 'auto' (the layout netlist if present), 'none', or a netlist path."""
    n = check_n(n)
    ic = default_ic(n) if ic is None else float(ic)
    if not 0 < ic / n < 5e-3:
        raise ValueError(f"IC per unit {ic / n:.3g} A outside (0, 5 mA)")
    if not 0.2 <= vce <= 1.6:
        raise ValueError(f"VCE {vce} V outside 0.2..1.6 V (the kit's vce_max is 1.6 V)")
    wd = Path(workdir or BUILD / "sim" / f"va_{cell_name(n)}")
    layout = layout_netlist(n) if straps == "auto" else None if straps == "none" else straps
    strap = dict(rb=0.0, re=0.0, rc=0.0)
    info = dict(reference="kit units")
    vce_int = vce
    for _ in range(2 if layout is not None else 1):
        # the units inside a layout array see VCE less the strap drops: extract them there
        op, sp = array_sp(n, ic, vce_int, temp, corner, "kit", wd)
        if layout is not None:
            strap, info["strap_spread"], info["vbe"] = strap_resistance(n, ic, vce, temp, corner,
                                                                        wd, sp, layout)
            info["reference"] = str(layout)
            vce_int = vce - ic * (strap["rc"] + strap["re"]) - op["a_ib"] * strap["re"]
        else:
            info["vbe"] = op["a_vbe"]
    c = card(corner)
    tdev = temp + 273.15 + op["u_dt"]
    ratio = tdev / (c["tnom"] + 273.15)
    u = dict(gm=op["u_gm"], gpi=op["u_gpi"], go=max(op["u_gm"] * 1e-3, 1e-9), cpi=op["u_cbe"],
             cmu=op["u_cbc"], cbcx=op["u_cbep"], ccs=op["u_cbcp"],
             rbx=c["rbx"] * ratio ** c["xrb"], rbi=1 / op["u_gx"], re=c["re"] * ratio ** c["xre"],
             rc=c["rcx"] + c["rci"], cbeo=c["cbeo"], cbco=c["cbco"], rsub=c["rsub"],
             csub=c["csub"])
    tot0 = {k: (v / n if k[0] == "r" else v * n) for k, v in u.items()}
    f = sp["frequency"].real
    m = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    tot, rms = fit_elements(tot0, f[m], sp["Y"][m])
    unit = {k: (v * n if k[0] == "r" else v / n) for k, v in tot.items()}
    unit.update(ic=ic / n, ib=op["a_ib"] / n, rbp=c["rbp"], dt=op["u_dt"])
    info.update(fit_rms=rms, vce_units=vce_int, op=op)
    return Extraction(n, ic, vce, temp, corner, unit, strap, info)


def strap_resistance(n, ic, vce, temp, corner, wd, sp_kit: dict, layout) -> tuple[dict, float, float]:
    """Series R a layout netlist adds at B, E and C.  For lumped resistors at the terminals,
    Z(layout) - Z(kit units) = [[rb + re, re], [re, rc + re]] exactly (same units, same IC);
    medians of the real parts over 0.5-3 GHz.  Returns (straps, spread of the re estimates
    from Z12 and Z21 at 1-3 GHz: a check that the form holds, VBE of the layout array)."""
    op, sp = array_sp(n, ic, vce, temp, corner, layout, wd)
    f = sp["frequency"].real
    m = (f >= 0.5e9) & (f <= 3e9)
    dz = np.linalg.inv(sp["Y"][m]) - np.linalg.inv(sp_kit["Y"][m])
    re_ = float(np.median(dz[:, 0, 1].real))
    rb = float(np.median(dz[:, 0, 0].real)) - re_
    rc = float(np.median(dz[:, 1, 1].real)) - re_
    hi = f[m] >= 1e9
    spread = float(np.max(np.abs(dz[hi, 1, 0].real - dz[hi, 0, 1].real)))
    return {"rb": max(rb, 0.0), "re": max(re_, 0.0), "rc": max(rc, 0.0)}, spread, op["a_vbe"]


# ---------------------------------------------------------------- writer
_PARAMS = (  # name in .va, key in Extraction.unit, unit, comment
    ("gm_u", "gm", "S", "transconductance dIc/dVb'e'"),
    ("gpi_u", "gpi", "S", "input conductance dIb/dVb'e'"),
    ("go_u", "go", "S", "output conductance at RF (self-heating frozen out)"),
    ("cpi_u", "cpi", "F", "B'-E' junction + diffusion capacitance"),
    ("cmu_u", "cmu", "F", "B'-C' capacitance (internal base)"),
    ("cbcx_u", "cbcx", "F", "extrinsic B-C capacitance (between rbx and rbi)"),
    ("cbeo_u", "cbeo", "F", "B-E overlap capacitance (terminals)"),
    ("cbco_u", "cbco", "F", "B-C overlap capacitance (terminals)"),
    ("ccs_u", "ccs", "F", "collector-substrate junction capacitance"),
    ("rbx_u", "rbx", "Ohm", "extrinsic base resistance"),
    ("rbi_u", "rbi", "Ohm", "intrinsic base resistance at the bias (VBIC rbi/qb)"),
    ("re_u", "re", "Ohm", "emitter resistance"),
    ("rc_u", "rc", "Ohm", "collector resistance (rcx + quasi-saturating rci, fitted)"),
    ("rsub_u", "rsub", "Ohm", "substrate resistance"),
    ("csub_u", "csub", "F", "substrate capacitance across rsub"),
    ("rbp_u", "rbp", "Ohm", "VBIC rbp: ngspice puts its thermal noise across re, see kit_rbp_noise"),
)


def va_text(x: Extraction) -> str:
    cell = cell_name(x.n)
    u = x.unit
    plines = "\n".join(f"    parameter real {name:7s} = {u[key]:.6e} from (0:inf);  // {unit}/unit: {c}"
                       for name, key, unit, c in _PARAMS)
    return f"""// {cell}: small-signal noise and gain model of {x.n} parallel npn13G2 units
// (Nx=1, le=0.9u, we=0.07u), extracted by ixla.blocks.array.va from the kit model ({x.corner}) in
// ngspice at IC = {x.ic * 1e3:.4g} mA total, VCE = {x.vce:g} V, {x.temp:g} degC.  Generated: do not edit,
// regenerate with `make va N={x.n} IC={x.ic:g} VCE={x.vce:g}`.  See docs/va_model.md.
//
// A LINEAR model: it carries no DC current.  Terminal voltages are deviations from the bias
// point; use it in AC / noise / sp benches (DC-couple nothing to it but 0 V, or AC-couple).
// Element values are per unit and scale with n (n units in parallel at the same per-unit
// bias); ic and ib set the shot noise.  Change the per-unit bias by regenerating the file.
`include "constants.vams"
`include "disciplines.vams"

module {cell}(C, B, E, SUB);
    inout C, B, E, SUB;
    electrical C, B, E, SUB;
    electrical bt, ct, et, bx, bi, ei, ci, si;

    // bias at extraction
    parameter integer n    = {x.n} from [1:inf);            // parallel units
    parameter real ic      = {x.ic:.6e} from (0:inf);       // total collector current, A
    parameter real ib      = {u['ib'] * x.n:.6e} from [0:inf);       // total base current, A
    parameter real vce     = {x.vce:g};                       // V (informational)
    parameter real tamb    = {x.temp:g};                        // degC (informational)
    parameter real dtj     = {u['dt']:.4g};                   // self-heating rise, K (informational)
    // per-unit elements at that bias
{plines}
    // series resistance of the layout's straps (array totals, 0 without a layout netlist)
    parameter real rb_strap = {x.strap['rb']:.4e} from [0:inf);
    parameter real re_strap = {x.strap['re']:.4e} from [0:inf);
    parameter real rc_strap = {x.strap['rc']:.4e} from [0:inf);
    // 1: reproduce ngspice's VBIC noise, which adds rbp's thermal noise across re; 0: physical
    parameter integer kit_rbp_noise = 1 from [0:1];

    real rbx, rbi, re, rc, rsub, rbp, tk;

    analog begin
        rbx  = rbx_u / n;
        rbi  = rbi_u / n;
        re   = re_u / n;
        rc   = rc_u / n;
        rsub = rsub_u / n;
        rbp  = rbp_u / n;
        tk   = $temperature;

        // straps: pins B, C, E to the units' terminals bt, ct, et
        if (rb_strap > 0) begin
            I(B, bt) <+ V(B, bt) / rb_strap;
            I(B, bt) <+ white_noise(4 * `P_K * tk / rb_strap, "rb_strap");
        end else
            V(B, bt) <+ 0;
        if (rc_strap > 0) begin
            I(C, ct) <+ V(C, ct) / rc_strap;
            I(C, ct) <+ white_noise(4 * `P_K * tk / rc_strap, "rc_strap");
        end else
            V(C, ct) <+ 0;
        if (re_strap > 0) begin
            I(et, E) <+ V(et, E) / re_strap;
            I(et, E) <+ white_noise(4 * `P_K * tk / re_strap, "re_strap");
        end else
            V(et, E) <+ 0;

        // n units in parallel
        I(bt, bx)  <+ V(bt, bx) / rbx;
        I(bx, bi)  <+ V(bx, bi) / rbi;
        I(ei, et)  <+ V(ei, et) / re;
        I(ct, ci)  <+ V(ct, ci) / rc;
        I(bi, ei)  <+ n * gpi_u * V(bi, ei) + ddt(n * cpi_u * V(bi, ei));
        I(bi, ci)  <+ ddt(n * cmu_u * V(bi, ci));
        I(bx, ci)  <+ ddt(n * cbcx_u * V(bx, ci));
        I(bt, et)  <+ ddt(n * cbeo_u * V(bt, et));
        I(bt, ct)  <+ ddt(n * cbco_u * V(bt, ct));
        I(ci, ei)  <+ n * gm_u * V(bi, ei) + n * go_u * V(ci, ei);
        I(ci, si)  <+ ddt(n * ccs_u * V(ci, si));
        I(si, SUB) <+ V(si, SUB) / rsub + ddt(n * csub_u * V(si, SUB));

        I(bt, bx)  <+ white_noise(4 * `P_K * tk / rbx, "rbx");
        I(bx, bi)  <+ white_noise(4 * `P_K * tk / rbi, "rbi");
        I(ei, et)  <+ white_noise(4 * `P_K * tk / re, "re");
        I(ct, ci)  <+ white_noise(4 * `P_K * tk / rc, "rc");
        I(si, SUB) <+ white_noise(4 * `P_K * tk / rsub, "rsub");
        I(bi, ei)  <+ white_noise(2 * `P_Q * ib, "ib");
        I(ci, ei)  <+ white_noise(2 * `P_Q * ic, "ic");
        if (kit_rbp_noise)
            I(ei, et) <+ white_noise(4 * `P_K * tk / rbp, "rbp_kit");
    end
endmodule
"""


def write(n: int, ic: float | None = None, vce: float = 1.0, temp: float = 27.0,
          corner: str = "hbt_typ", outdir: Path | None = None, do_compile: bool = True,
          straps="auto") -> tuple[Path, Extraction]:
    """Extract, write build/cells/<cell>/<cell>.va and compile it to <cell>.osdi."""
    x = extract(n, ic, vce, temp, corner, straps=straps)
    outdir = Path(outdir or BUILD / "cells" / cell_name(x.n))
    va = outdir / f"{cell_name(x.n)}.va"
    try:
        outdir.mkdir(parents=True, exist_ok=True)
        write_atomic(va, va_text(x))
    except OSError as e:
        raise SimError(f"cannot write {va}: {e.strerror or e}") from None
    if do_compile:
        compile_va(va)
    return va, x


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write and compile <cell>.va of hbt_array_n<N>")
    ap.add_argument("--n", required=True)
    ap.add_argument("--ic", default="", help="total collector current (e.g. 4m); default 0.25 mA*N")
    ap.add_argument("--vce", default="1.0")
    ap.add_argument("--temp", default="27")
    ap.add_argument("--corner", default="hbt_typ")
    ap.add_argument("--outdir", default=None)
    ap.add_argument("--no-compile", action="store_true")
    a = ap.parse_args(argv)
    try:
        try:
            n = int(a.n)
        except ValueError:
            raise ValueError(f"N must be an integer from 1 to {N_MAX}, got {a.n!r}") from None
        va, x = write(n, parse_si(a.ic) if a.ic else None, parse_si(a.vce), float(a.temp),
                      a.corner, a.outdir, not a.no_compile)
    except (ValueError, KitError, SimError) as e:
        print(f"ixla va: error: {e}", file=sys.stderr)
        return 2
    print(f"{va}: IC={x.ic * 1e3:.4g} mA VBE={x.info['vbe']:.4f} V fit rms {x.info['fit_rms']:.2e}"
          f" (reference: {x.info['reference']})")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.array.va", main))
