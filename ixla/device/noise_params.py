"""Noise parameters of an HBT from DC and Y-parameters: eqs. (1) and (2) of Bonen et al. 2022,
"Cryogenic Characterization of the High Frequency and Noise Performance of SiGe HBTs From DC to
70 GHz and Down to 2 K", and the optimum source admittance from the same noise model.

The model behind eqs. (1)-(2): collector shot noise 2qIC, base shot noise 2qIB and thermal noise
4kT(rE + rB), referred to the input of the measured two-port Y.  As an input noise pair:
    vn = v_th(rE + rB) - ic/Y21,   in = ib - ic*Y11/Y21
    Svn = 4kT(rE+rB) + 2qIC/|Y21|^2         -> Rn = Svn/(4kT0)             eq. (1)
    Sin = 2qIB + 2qIC|Y11|^2/|Y21|^2,  C = <in vn*> = 2qIC*Y11/|Y21|^2
    Ycor = -C/Svn,  Gsopt = sqrt(Sin/Svn - |C|^2/Svn^2 + Gcor^2),  Bsopt = Bcor
    TMIN = 2 T0 Rn (Gsopt - Gcor)                                          = eq. (2)
(the algebra is in docs/noise_method.md; the tests check the closed form of eq. (2) against it).
"""
from __future__ import annotations

import numpy as np

K = 1.380649e-23
Q = 1.602176634e-19
T0 = 290.0


def kelvin(temp_c: float) -> float:
    return temp_c + 273.15


def y_from_s(s11, s12, s21, s22, z0: float = 50.0):
    """2x2 Y from S (arrays over frequency); returns y11, y12, y21, y22."""
    d = (1 + s11) * (1 + s22) - s12 * s21
    y0 = 1 / z0
    y11 = y0 * ((1 - s11) * (1 + s22) + s12 * s21) / d
    y12 = y0 * (-2 * s12) / d
    y21 = y0 * (-2 * s21) / d
    y22 = y0 * ((1 + s11) * (1 - s22) + s12 * s21) / d
    return y11, y12, y21, y22


def z_from_y(y11, y12, y21, y22):
    d = y11 * y22 - y12 * y21
    return y22 / d, -y12 / d, -y21 / d, y11 / d


def rn_eq1(ic, y21, re, rb, temp_k):
    """Eq. (1): Rn = T/T0 (rE + rB + IC/(2 VT |Y21|^2))."""
    vt = K * temp_k / Q
    return temp_k / T0 * (re + rb + ic / (2 * vt * abs(y21) ** 2))


def tmin_eq2(ic, ib, y11, y21, re, rb, temp_k):
    """Eq. (2): TMIN in kelvin."""
    vt = K * temp_k / Q
    a21 = abs(y21) ** 2
    root = np.sqrt((1 + 2 * vt * a21 * (re + rb) / ic) * (abs(y11) ** 2 + ib * a21 / ic)
                   - np.imag(y11) ** 2)
    return ic * temp_k / (vt * a21) * (np.real(y11) + root)


def noise_pair(ic, ib, y11, y21, re, rb, temp_k):
    """(Svn, Sin, C) of the input noise pair behind eqs. (1)-(2), in V^2/Hz, A^2/Hz, VA/Hz."""
    a21 = abs(y21) ** 2
    svn = 4 * K * temp_k * (re + rb) + 2 * Q * ic / a21
    sin = 2 * Q * ib + 2 * Q * ic * abs(y11) ** 2 / a21
    c = 2 * Q * ic * y11 / a21
    return svn, sin, c


def ysopt(ic, ib, y11, y21, re, rb, temp_k):
    """Optimum source admittance of the same noise model."""
    svn, sin, c = noise_pair(ic, ib, y11, y21, re, rb, temp_k)
    ycor = -c / svn
    g = np.sqrt(sin / svn - abs(c) ** 2 / svn ** 2 + np.real(ycor) ** 2)
    return g + 1j * np.imag(ycor)


def nf_db(f_lin):
    return 10 * np.log10(f_lin)


def f_from_tmin(tmin):
    """Fmin = 1 + TMIN/T0 (the paper, after eq. (2))."""
    return 1 + tmin / T0


def f_at_source(fmin, rn, yopt, ys):
    """Noise factor for a source admittance ys: F = Fmin + Rn/Gs |Ys - Yopt|^2."""
    return fmin + rn / np.real(ys) * abs(ys - yopt) ** 2
