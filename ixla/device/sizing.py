"""Choose N and IC so that Re(Zsopt) of the input array sits near 50 ohm at a frequency, under a
collector-current budget, by the DC-based method on the unit cell and the parallel-unit scaling
(Zsopt and Rn scale by 1/N at a fixed current density; TMIN does not).
"""
from __future__ import annotations

from functools import lru_cache

import numpy as np

from ixla.device import characterize as ch
from ixla.device import hbt_noise
from ixla.device import noise_params as npar

from ixla.blocks.array.layout import MAX_N as N_MAX   # largest array the tiler builds: sizing stops there
N_SEARCH = 4 * N_MAX               # how far the unconstrained optimum is looked for (reported only)
IC_UNIT_GRID = np.geomspace(20e-6, 2.0e-3, 25)   # A per unit: 20 uA .. IKF-ish
R_TARGET = 50.0
R_TOL = 0.10                       # Re(Zsopt) within 10 % of 50 ohm


@lru_cache(maxsize=32)
def unit_table(freq: float, corner: str = "typ", temp: float = 27.0,
               vce: float = ch.VCE_BIAS) -> dict:
    """Per-unit IC, IB, Y11, Y21, rB, rE at `freq` over IC_UNIT_GRID (one unit, N = 1)."""
    dc = ch.dc_sweep(corner, temp, vce)
    ics = [x for x in IC_UNIT_GRID if dc["ic"][0] <= x <= dc["ic"][-1]]
    vbes = [ch.at_ic(dc, x, "vbe") for x in ics]
    pts = [(1, v, vce, corner, temp) for v in vbes]
    at_f = ch.sp_many(pts, [freq])
    at_hi = ch.sp_many(pts, [hbt_noise.RB_FREQ])
    re = hbt_noise.re_unit(corner, temp)
    return {
        "ic": np.array([r["ic"] for r in at_f]), "ib": np.array([r["ib"] for r in at_f]),
        "y11": np.array([r["y"][0][0] for r in at_f]), "y21": np.array([r["y"][2][0] for r in at_f]),
        "rb": np.array([hbt_noise.rb_unit(r["z"][0][0], r["z"][1][0], corner, temp) for r in at_hi]),
        "re": re, "temp_k": npar.kelvin(temp), "freq": freq, "corner": corner, "temp": temp,
    }


def unit_noise(t: dict) -> dict:
    """Per-unit Rn, TMIN, NFmin, Ysopt over the table's current grid."""
    a = (t["ic"], t["ib"], t["y11"], t["y21"], t["re"], t["rb"], t["temp_k"])
    tmin = npar.tmin_eq2(*a)
    return {"ic": t["ic"], "rn": npar.rn_eq1(t["ic"], t["y21"], t["re"], t["rb"], t["temp_k"]),
            "tmin": tmin, "nfmin_db": npar.nf_db(npar.f_from_tmin(tmin)), "yopt": npar.ysopt(*a)}


def array_map(freq: float, ns, corner: str = "typ", temp: float = 27.0) -> list[dict]:
    """(N, IC_total) map: Re(Zsopt), NFmin and NF at 50 ohm for each N and unit current."""
    u = unit_noise(unit_table(freq, corner, temp))
    rows = []
    for n in ns:
        yopt = n * u["yopt"]
        rn = u["rn"] / n
        fmin = npar.f_from_tmin(u["tmin"])
        f50 = npar.f_at_source(fmin, rn, yopt, 1 / R_TARGET)
        for k, ic_u in enumerate(u["ic"]):
            rows.append({"n": int(n), "ic_a": float(n * ic_u), "ic_unit_a": float(ic_u),
                         "ropt_ohm": float((1 / yopt[k]).real), "xopt_ohm": float((1 / yopt[k]).imag),
                         "rn_ohm": float(rn[k]), "nfmin_db": float(u["nfmin_db"][k]),
                         "nf50_db": float(npar.nf_db(f50[k]))})
    return rows


def _pick(rows: list[dict]) -> dict:
    ok = [r for r in rows if abs(r["ropt_ohm"] - R_TARGET) <= R_TOL * R_TARGET]
    if ok:
        best = dict(min(ok, key=lambda r: (round(r["nf50_db"], 3), round(r["ic_a"], 5), r["n"])))
        best["ropt_target_met"] = True
    else:
        best = dict(min(rows, key=lambda r: r["nf50_db"]))
        best["ropt_target_met"] = False
    return best


def choose(freq: float, ic_max: float, corner: str = "typ", temp: float = 27.0) -> dict:
    """N <= N_MAX (the tiler's largest array) and IC_total <= ic_max with Re(Zsopt) within 10 %
    of 50 ohm and the lowest NF at 50 ohm (then least current, then least N: area); if no point
    reaches 50 ohm under the budget, the lowest NF at 50 ohm overall, flagged ropt_target_met =
    False.  When the same search without the N cap would pick a larger N, 'n_capped' says so
    (with that N and its figures): sizing never proposes an array that cannot be built."""
    if not ic_max > 0:
        raise ValueError(f"--ic-max must be > 0 A (got {ic_max})")
    rows = [r for r in array_map(freq, range(1, N_SEARCH + 1), corner, temp) if r["ic_a"] <= ic_max]
    built = [r for r in rows if r["n"] <= N_MAX]
    if not built:
        raise ValueError(f"no array fits a {ic_max:.3g} A budget (one unit needs "
                         f"{IC_UNIT_GRID[0]:.2g} A at least)")
    best = _pick(built)
    free = _pick(rows)
    if free["n"] > N_MAX:
        best["n_capped"] = (f"N capped at {N_MAX} (largest array the tiler builds); unconstrained "
                            f"optimum N={free['n']} at {free['ic_a'] * 1e3:.3g} mA "
                            f"(Re(Zsopt) {free['ropt_ohm']:.1f} ohm, NF50 {free['nf50_db']:.2f} dB)")
    return best
