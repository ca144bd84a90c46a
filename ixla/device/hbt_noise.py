"""Noise figures of an array of N npn13G2 units at a total collector current, by the DC-based
method (eqs. (1)-(2) of the 2022 paper) and, for cross-check, by ngspice.

N units at the same current density are N parallel copies: Y scales by N, rE and rB by 1/N,
so Rn and Zsopt scale by 1/N and TMIN stays.  Here Y is simulated on the array itself (m=N)
and rE, rB are the unit's values over N.
"""
from __future__ import annotations

from functools import lru_cache

import numpy as np

from ixla.blocks.array.layout import MAX_N as N_MAX   # the arrays the tiler builds
from ixla.device import characterize as ch
from ixla.device import noise_params as npar
from ixla.device.model_params import unit_resistances

RB_FREQ = 20e9   # Hz: Re{Z11 - Z12} is flat here (2022 paper, Fig. 4; docs/noise_method.md)


def validate(n: int, ic: float, freq: float, corner: str, temp: float) -> None:
    """Raise ValueError (one line) on inputs outside what the method covers."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 1 <= n <= N_MAX:
        raise ValueError(f"N must be an integer 1..{N_MAX} (the arrays the tiler builds), got {n}")
    if not ic > 0:
        raise ValueError(f"collector current must be > 0 A (got {ic})")
    if not ch.FREQ_MIN <= freq <= ch.FREQ_MAX:
        raise ValueError(f"frequency {freq:.3g} Hz outside {ch.FREQ_MIN:.0e}..{ch.FREQ_MAX:.0e} Hz")
    ch.corner_lib(corner)
    if not -55 <= temp <= 150:
        raise ValueError(f"temperature {temp} C outside the model's -55..150 C")
    ic_unit = ic / n
    if not ch.IC_UNIT_MIN <= ic_unit <= ch.IC_UNIT_MAX:
        raise ValueError(f"IC per unit {ic_unit:.3g} A outside {ch.IC_UNIT_MIN:.3g}..{ch.IC_UNIT_MAX:.3g} A "
                         f"(2 x IKF): change N or IC")


def rb_unit(z11_hi: complex, z12_hi: complex, corner: str, temp: float) -> float:
    """rB of one unit at its bias: Re{Z11 - Z12} at RB_FREQ (2022 paper, Fig. 4), bounded above
    by the model's unmodulated rBX + rBI.  At low current density Z11 - Z12 still carries the
    intrinsic input impedance at RB_FREQ and is not flat, so the bound is what holds there."""
    m = unit_resistances(ch.corner_lib(corner), temp)
    return min(float((z11_hi - z12_hi).real), m["rbx"] + m["rbi"])


@lru_cache(maxsize=32)
def re_unit(corner: str, temp: float) -> float:
    """rE of one unit: Re{Z12} in saturation at large IC (2022 paper, Fig. 4)."""
    return ch.rb_re_saturation(corner, temp)["re_ohm"]


def point(n: int, ic: float, freq: float, corner: str = "typ", temp: float = 27.0,
          vce: float = ch.VCE_BIAS, ngspice_check: bool = True) -> dict:
    """Everything `ixla noise` prints, for N units at total collector current ic."""
    validate(n, ic, freq, corner, temp)
    dc = ch.dc_sweep(corner, temp, vce)
    ic_u = ic / n
    vbe = ch.at_ic(dc, ic_u, "vbe")
    r = ch.sp_params(n, vbe, vce, [freq], corner, temp)
    hi = ch.sp_params(1, vbe, vce, [RB_FREQ], corner, temp)
    y11, _, y21, _ = (v[0] for v in r["y"])
    rb = rb_unit(hi["z"][0][0], hi["z"][1][0], corner, temp) / n
    re = re_unit(corner, temp) / n
    tk = npar.kelvin(temp)
    icn, ibn = r["ic"], r["ib"]
    tmin = float(npar.tmin_eq2(icn, ibn, y11, y21, re, rb, tk))
    rn = float(npar.rn_eq1(icn, y21, re, rb, tk))
    fmin = npar.f_from_tmin(tmin)
    yopt = complex(npar.ysopt(icn, ibn, y11, y21, re, rb, tk))
    zopt = 1 / yopt
    f50 = float(npar.f_at_source(fmin, rn, yopt, 1 / 50.0))
    g = complex(r["gopt"][0])
    out = {
        "n": int(n), "ic_a": icn, "ib_a": ibn, "ic_unit_a": icn / n, "vbe_v": vbe, "vce_v": vce,
        "freq_hz": float(freq), "corner": corner, "temp_c": temp,
        "beta": icn / ibn, "gm_s": n * ch.at_ic(dc, ic_u, "gm"),
        "y11_s": [y11.real, y11.imag], "y21_s": [y21.real, y21.imag],
        "rb_ohm": rb, "re_ohm": re, "rn_ohm": rn, "tmin_k": tmin,
        "nfmin_db": float(npar.nf_db(fmin)), "zsopt_ohm": [zopt.real, zopt.imag],
        "nf50_db": float(npar.nf_db(f50)),
        "nfmin_db_ngspice_sp": float(r["nfmin_db"][0]), "rn_ohm_ngspice_sp": float(r["rn_ohm"][0]),
        "zsopt_ohm_ngspice_sp": _z_of_gamma(g),
    }
    if ngspice_check:
        nf = ch.noise_figure_ngspice(n, vbe, vce, complex(50, 0), [freq], corner, temp)
        out["nf50_db_ngspice"] = float(nf[0])
    return out


def _z_of_gamma(g: complex, z0: float = 50.0) -> list[float]:
    z = z0 * (1 + g) / (1 - g)
    return [z.real, z.imag]


def nf_at_zopt_ngspice(p: dict) -> float:
    """ngspice .noise NF with the source at the method's Zsopt (the point's own bias)."""
    zs = complex(*p["zsopt_ohm"])
    return float(ch.noise_figure_ngspice(p["n"], p["vbe_v"], p["vce_v"], zs, [p["freq_hz"]],
                                         p["corner"], p["temp_c"])[0])
