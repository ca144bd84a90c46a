"""Read the npn13G2 model's resistances from the kit's ngspice model files (not retyped):
rE, rBX, rBI of one unit at a corner and temperature, for comparison with the extracted ones
and as the unmodulated upper bound of rB."""
from __future__ import annotations

import re
from functools import lru_cache

from .kit import ngspice_dir


def _lib_section(text: str, name: str) -> str:
    m = re.search(rf"^\.LIB {name}\s*$(.*?)^\.ENDL {name}", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"section {name} not in cornerHBT.lib")
    return m.group(1)


@lru_cache(maxsize=8)
def unit_resistances(corner_lib: str, temp: float, nx: int = 1) -> dict:
    """{'re','rbx','rbi'} in ohm for one npn13G2 (Nx=nx) from the kit's VBIC card."""
    d = ngspice_dir() / "models"
    sec = _lib_section((d / "cornerHBT.lib").read_text(errors="replace"), corner_lib)
    env = {k: float(v) for k, v in re.findall(r"\.param\s+(\w+)\s*=\s*([-\d.eE+]+)", sec)}
    mod = (d / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    card = mod[mod.index(".model npn13G2_NX_vbic"):]
    card = card[:card.index(".ends")]
    env["Nx"] = nx
    out = {}
    for k in ("re", "rbx", "rbi", "tnom", "xre", "xrb"):
        m = re.search(rf"^\+\s*{k}\s*=\s*'?([^'\n]+)'?", card, re.M)
        out[k] = float(eval(m.group(1).replace("^", "**"), {"__builtins__": {}}, env))
    ratio = (temp + 273.15) / (out["tnom"] + 273.15)
    return {"re": out["re"] * ratio ** out["xre"], "rbx": out["rbx"] * ratio ** out["xrb"],
            "rbi": out["rbi"] * ratio ** out["xrb"]}
