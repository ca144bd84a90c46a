"""Characterisation of the npn13G2 unit cell with ngspice: DC sweeps (IC, IB, beta, gm against IC),
two-port Y-parameters at a bias, rE and rB from Z-parameters in saturation (2022 paper, Fig. 4),
and ngspice's own noise (.sp noise parameters, .noise NF from a source impedance).

Unit cell: npn13G2 with Nx=1, le=0.9 um, we=0.07 um (the PCell's fixed emitter).  Nx=1 is the
smallest unit, so N sets the array in steps of one emitter; the kit's LVS merges N parallel
Nx=1 units into one device with m=N.
"""
from __future__ import annotations

import re
from functools import lru_cache

import numpy as np

from ixla.errors import OutOfRange
from ixla.sim.ngspice import SimError, run_bench, run_many
from ixla.device.noise_params import K, T0, kelvin, y_from_s, z_from_y

UNIT = {"nx": 1, "le_um": 0.9, "we_um": 0.07}
CORNERS = {"typ": "hbt_typ", "bcs": "hbt_bcs", "wcs": "hbt_wcs"}
VCE_BIAS = 1.0          # V: VCE of the input device under the cascode (docs/hand_analysis.md)
IC_UNIT_MIN = 1e-6      # A: the sweep's lower end
IC_UNIT_MAX = 4.5e-3    # A: 2 x IKF of one unit (IKF = 2.25 mA): the sweep's upper end
# VBE sweep wide enough that IC_UNIT_MIN..IC_UNIT_MAX is inside it at every corner from -55 to
# 150 C (measured: 1 uA needs 0.475 V at bcs 150 C, 4.5 mA needs 1.106 V at wcs -55 C)
VBE_SWEEP = (0.40, 1.20, 0.002)
FREQ_MIN, FREQ_MAX = 1e6, 100e9   # range where the model is used here


def corner_lib(corner: str) -> str:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}' (use one of {', '.join(CORNERS)})")
    return CORNERS[corner]


def _tag(*parts) -> str:
    return "_".join(re.sub(r"[^\w.+-]", "", str(p)) for p in parts)


def _op(sim) -> dict:
    m = re.search(r"OP ic=(\S+) i[bv]=(\S+)", sim.log)
    if not m:
        raise SimError(f"{sim.deck}: no operating point line in the log")
    return {"ic": abs(float(m.group(1))), "ib": abs(float(m.group(2)))}


@lru_cache(maxsize=64)
def dc_sweep(corner: str = "typ", temp: float = 27.0, vce: float = VCE_BIAS) -> dict:
    """IC, IB, beta and gm of one unit against VBE, from 1 uA to 2 x IKF (the kept points
    bracket IC_UNIT_MIN..IC_UNIT_MAX, so at_ic covers that whole range)."""
    v0, v1, dv = VBE_SWEEP
    sim = run_bench("dc_hbt_unit.cir", _tag("dc", corner, temp, vce), corner=corner_lib(corner),
                    temp=temp, vce=vce, nx=UNIT["nx"], vbe_start=v0, vbe_stop=v1, vbe_step=dv)
    d = sim.data("dc")
    vbe, ic, ib = d["v-sweep"], d["ic"], d["ib"]
    gm = np.gradient(ic, vbe)
    # the usable part: the longest run of points with IC > 0, IB > 0 (no avalanche reversal)
    # and IC rising with VBE (no saturation roll-off), bracketing IC_UNIT_MIN..IC_UNIT_MAX
    ok = (ic > 0) & (ib > 0) & np.r_[True, np.diff(ic) > 0]
    runs, start = [], None
    for i, good in enumerate(np.r_[ok, False]):
        if good and start is None:
            start = i
        elif not good and start is not None:
            runs.append((start, i - 1))
            start = None
    if not runs:
        raise SimError(f"{sim.deck}: no forward-active point in the DC sweep ({corner}, {temp:g} C, "
                       f"VCE {vce:g} V)")
    a, b = max(runs, key=lambda r: r[1] - r[0])
    seg = np.arange(a, b + 1)
    below, above = seg[ic[seg] < IC_UNIT_MIN], seg[ic[seg] > IC_UNIT_MAX]
    i0 = below[-1] if below.size else a
    i1 = above[0] if above.size else b
    keep = slice(i0, i1 + 1)
    return {"vbe": vbe[keep], "ic": ic[keep], "ib": ib[keep], "beta": (ic / ib)[keep],
            "gm": gm[keep], "corner": corner, "temp": temp, "vce": vce}


def at_ic(dc: dict, ic_unit: float, key: str) -> float:
    """Interpolate a DC-sweep quantity at a collector current per unit (log-IC axis)."""
    if not dc["ic"][0] <= ic_unit <= dc["ic"][-1]:
        lo, hi = max(dc["ic"][0], IC_UNIT_MIN), min(dc["ic"][-1], IC_UNIT_MAX)
        raise OutOfRange(f"IC per unit {ic_unit:.3g} A outside {lo:.3g}..{hi:.3g} A, the range "
                         f"where the unit is forward-active with IB > 0 at {dc['corner']}, "
                         f"{dc['temp']:g} C, VCE {dc['vce']:g} V")
    return float(np.interp(np.log(ic_unit), np.log(dc["ic"]), dc[key]))


def sp_params(n: int, vbe: float, vce: float, freqs, corner: str = "typ", temp: float = 27.0) -> dict:
    """Y-parameters and ngspice's .sp noise parameters of N units at (VBE, VCE)."""
    return sp_many([(n, vbe, vce, corner, temp)], freqs)[0]


def sp_many(points, freqs) -> list[dict]:
    """sp_params for many (n, vbe, vce, corner, temp) points, in parallel."""
    freqs = np.atleast_1d(np.asarray(freqs, float))
    f0, f1, npts = _freq_grid(freqs)
    calls = [("sp_hbt_unit.cir", _tag("sp", c, t, n, f"{vbe:.5f}", vce, f0, f1, npts),
              dict(corner=corner_lib(c), temp=t, vbe=f"{vbe:.6f}", vce=vce, n=n,
                   fstart=f0, fstop=f1, npts=npts)) for n, vbe, vce, c, t in points]
    out = []
    for (n, vbe, vce, c, t), sim in zip(points, run_many(calls)):
        d = sim.data("sp")
        f = d["frequency"].real
        idx = [int(np.argmin(abs(f - x))) for x in freqs]
        s = [d[k][idx] for k in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")]
        y = y_from_s(*s)
        op = _op(sim)
        out.append({"freq": f[idx], "y": y, "z": z_from_y(*y), "ic": op["ic"], "ib": op["ib"],
                    "nfmin_db": d["NFmin"][idx].real, "rn_ohm": d["Rn"][idx].real,
                    "gopt": d["SOpt"][idx], "n": n, "vbe": vbe, "vce": vce,
                    "corner": c, "temp": t})
    return out


def _freq_grid(freqs):
    """A linear .sp grid that holds every requested frequency (they are multiples of 0.5 GHz
    here; otherwise the nearest grid point is used)."""
    f0, f1 = float(freqs.min()), float(freqs.max())
    if f1 == f0:
        return f0, f0, 1
    step = min(np.diff(np.unique(np.r_[0.0, freqs])))
    return f0, f1, int(round((f1 - f0) / step)) + 1


def rb_re_saturation(corner: str = "typ", temp: float = 27.0, n: int = 1,
                     freqs=(0.5e9, 1e9, 2e9, 3e9)) -> dict:
    """rE = Re{Z12} and rB = Re{Z11 - Z12} in saturation (VCE = 0.2 V, deep forward VBE),
    as in the 2022 paper's Fig. 4; averaged over the frequencies given."""
    r = sp_params(n, 0.95, 0.2, np.asarray(freqs), corner, temp)
    z11, z12, _, _ = r["z"]
    return {"re_ohm": float(np.mean(z12.real)), "rb_ohm": float(np.mean((z11 - z12).real)),
            "re_f": z12.real, "rb_f": (z11 - z12).real, "freq": r["freq"]}


def noise_figure_ngspice(n: int, vbe: float, vce: float, zs: complex, freqs,
                         corner: str = "typ", temp: float = 27.0) -> np.ndarray:
    """NF in dB (source at T0) of N units from source impedance zs, by ngspice .noise."""
    freqs = np.atleast_1d(np.asarray(freqs, float))
    out = []
    for f in freqs:   # the reactance element depends on the frequency when Xs != 0
        x = zs.imag
        if abs(x) < 1e-9:
            elem = "Vx n2 b dc 0"
        elif x > 0:
            elem = f"Lx n2 b {x / (2 * np.pi * f):.6e}"
        else:
            elem = f"Cx n2 b {-1 / (2 * np.pi * f * x):.6e}"
        out.append(("noise_hbt_array.cir", _tag("noise", corner, temp, n, f"{vbe:.5f}", vce,
                                                 f"{zs.real:.3f}", f"{x:.3f}", f),
                    dict(corner=corner_lib(corner), temp=temp, vbe=f"{vbe:.6f}", vce=vce, n=n,
                         rs=f"{zs.real:.6g}", xs_element=elem, fstart=f, fstop=f, npts=1)))
    tk = kelvin(temp)
    nf = []
    for sim in run_many(out):
        d = sim.data("noise")
        vin2 = d["inoise_spectrum"][0] ** 2
        rs = zs.real
        nf.append(10 * np.log10(1 + (vin2 - 4 * K * tk * rs) / (4 * K * T0 * rs)))
    return np.array(nf)
