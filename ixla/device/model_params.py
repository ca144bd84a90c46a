"""Read the npn13G2 model's resistances from the kit's ngspice model files (not retyped):
rE, rBX, rBI of one unit at a corner and temperature, for comparison with the extracted ones
and as the unmodulated upper bound of rB."""
from __future__ import annotations

import re
from functools import lru_cache

from ixla.kit import ngspice_dir


def _lib_section(text: str, name: str) -> str:
    m = re.search(rf"^\.LIB {name}\s*$(.*?)^\.ENDL {name}", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"section {name} not in cornerHBT.lib")
    return m.group(1)


@lru_cache(maxsize=8)
def card_values(corner_lib: str, names: tuple[str, ...], nx: int = 1) -> dict:
    """Values of the VBIC card's parameters `names` for one npn13G2 (Nx=nx) at a corner."""
    d = ngspice_dir() / "models"
    sec = _lib_section((d / "cornerHBT.lib").read_text(errors="replace"), corner_lib)
    env = {k: float(v) for k, v in re.findall(r"\.param\s+(\w+)\s*=\s*([-\d.eE+]+)", sec)}
    mod = (d / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    card = mod[mod.index(".model npn13G2_NX_vbic"):]
    card = card[:card.index(".ends")]
    env.update(Nx=nx, selft=1)
    out = {}
    for k in names:
        m = re.search(rf"^\+\s*{k}\s*=\s*'?([^'\n]+)'?", card, re.M)
        out[k] = float(eval(m.group(1).replace("^", "**"), {"__builtins__": {}}, env))
    return out


def predicted_beta_gm(ic: float, corner_lib: str = "hbt_typ", temp: float = 27.0,
                      vce: float = 1.0) -> dict:
    """Hand prediction from the card at collector current ic: the junction at the ambient
    temperature plus self-heating dT = RTH IC VCE; IS, IBEI, IBEN scaled to that temperature as
    VBIC does ((T/Tnom)^X exp(-EA q (1 - T/Tnom)/kT))^(1/N); high injection by
    qb = (1 + sqrt(1 + 4 IC/IKF))/2 (IC = IS e^(Vi/nf VT)/qb); beta = IC/(IBEI e^(Vi/nei VT) +
    IBEN e^(Vi/nen VT)); gm = 1 / (nf VT/IC + rE + rB/beta).  docs/noise_method.md."""
    import math
    p = card_values(corner_lib, ("is", "nf", "ibei", "nei", "iben", "nen", "ikf", "rth", "tnom",
                                 "xis", "xii", "xin", "ea", "eaie", "eane"))
    r = unit_resistances(corner_lib, temp)
    tn = p["tnom"] + 273.15
    t = temp + 273.15 + p["rth"] * ic * vce
    vt = 1.380649e-23 * t / 1.602176634e-19

    def scaled(i0, x, ea, n):
        return i0 * ((t / tn) ** x * math.exp(-ea * (1 - t / tn) / vt)) ** (1 / n)

    i_s = scaled(p["is"], p["xis"], p["ea"], p["nf"])
    ibei = scaled(p["ibei"], p["xii"], p["eaie"], p["nei"])
    iben = scaled(p["iben"], p["xin"], p["eane"], p["nen"])
    qb = (1 + math.sqrt(1 + 4 * ic / p["ikf"])) / 2
    vi = p["nf"] * vt * math.log(ic * qb / i_s)
    ib = ibei * math.exp(vi / (p["nei"] * vt)) + iben * math.exp(vi / (p["nen"] * vt))
    beta = ic / ib
    return {"beta": beta, "gm": 1 / (p["nf"] * vt / ic + r["re"] + (r["rbx"] + r["rbi"]) / beta),
            "dT": t - temp - 273.15}


@lru_cache(maxsize=8)
def unit_resistances(corner_lib: str, temp: float, nx: int = 1) -> dict:
    """{'re','rbx','rbi'} in ohm for one npn13G2 (Nx=nx) from the kit's VBIC card."""
    out = card_values(corner_lib, ("re", "rbx", "rbi", "tnom", "xre", "xrb"), nx)
    ratio = (temp + 273.15) / (out["tnom"] + 273.15)
    return {"re": out["re"] * ratio ** out["xre"], "rbx": out["rbx"] * ratio ** out["xrb"],
            "rbi": out["rbi"] * ratio ** out["xrb"]}
