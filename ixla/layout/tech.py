"""Technology data read from the kit's own files, never retyped.

- layer numbers: the kit's KLayout layer properties file (tech/sg13g2.lyp, `Name.purpose` -> gds layer/datatype)
- DRC rule values: the DRC deck's tech JSON (tech/drc/rule_decks/sg13g2_tech_default.json)
- sheet and via resistances: the kit's parasitic ITF file (libs.tech/parasitics/itf/sg13g2_typ.itf)
- electromigration design rule: Ixla's own data file em_rules.yaml beside this module
"""
from __future__ import annotations

import json
import math
import re
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path


from ixla.kit import KitError, klayout_dir, kit_root

DBU = 0.001  # µm per database unit (the kit's PCells use 1 nm)


def lyp_file() -> Path:
    return klayout_dir() / "tech" / "sg13g2.lyp"


def rules_file() -> Path:
    return klayout_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def itf_file() -> Path:
    return kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


@lru_cache(maxsize=None)
def layer_map() -> dict[str, tuple[int, int]]:
    """{'Metal1.drawing': (8, 0), 'Metal1.pin': (8, 2), ...} from the kit's .lyp file."""
    f = lyp_file()
    if not f.is_file():
        raise KitError(f"kit layer properties missing: {f}")
    out: dict[str, tuple[int, int]] = {}
    for p in ET.parse(f).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if m and name not in out:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer, e.g. layer('Metal2', 'pin') -> (10, 2)."""
    key = f"{name}.{purpose}"
    try:
        return layer_map()[key]
    except KeyError:
        raise KitError(f"layer {key} not in {lyp_file()}") from None


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    """DRC rule values (µm) keyed as in the kit's JSON: rules()['M1_b'] -> 0.18."""
    f = rules_file()
    if not f.is_file():
        raise KitError(f"kit DRC rule values missing: {f}")
    return json.loads(f.read_text())["drc_rules"]


def rule(key: str) -> float:
    return float(rules()[key])


def grid() -> float:
    return rule("grid")


def to_dbu(x_um: float) -> int:
    """µm -> database units, snapped to the manufacturing grid (nearest)."""
    g = round(grid() / DBU)
    return int(round(x_um / DBU / g)) * g


def up_dbu(x_um: float) -> int:
    """µm -> database units, rounded up to the manufacturing grid."""
    g = round(grid() / DBU)
    return int(math.ceil(round(x_um / DBU, 6) / g)) * g


# metal rule helpers (Metal1 has its own rule names; Metal2..Metal5 share Mn_*)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}


def _mkey(metal: str, suffix: str) -> str:
    return f"M1_{suffix}" if metal == "Metal1" else f"Mn_{suffix}"


def min_width(metal: str) -> float:
    return rule(_mkey(metal, "a"))


def min_space(metal: str, wide: bool = False) -> float:
    """Minimum spacing; wide=True gives the spacing next to lines wider than the
    Mx.f width threshold (10 µm), the safe value for buses."""
    return rule(_mkey(metal, "f" if wide else "e"))


def via_rules(via: str) -> dict[str, float]:
    """size, space, space in large arrays, enclosure by the metal below/above (min / end)."""
    if via == "Via1":
        r = dict(size=rule("V1_a"), space=rule("V1_b"), space_array=rule("V1_b1"),
                 enc=rule("V1_c"), enc_end=rule("V1_c1"))
    else:
        r = dict(size=rule("Vn_a"), space=rule("Vn_b"), space_array=rule("Vn_b1"),
                 enc=rule("Vn_c"), enc_end=rule("Vn_c1"))
    # the upper metal's enclosure rules (Mx.c / Mx.c1) apply too; take the larger
    r["enc"] = max(r["enc"], rule("Mn_c"))
    r["enc_end"] = max(r["enc_end"], rule("Mn_c1") if "Mn_c1" in rules() else 0.0)
    return r


def cont_rules() -> dict[str, float]:
    return dict(size=rule("Cnt_a"), space=rule("Cnt_b"), space_array=rule("Cnt_b1"),
                enc_activ=rule("Cnt_c"), enc_m1=rule("M1_c1"))


# ---------------------------------------------------------------- parasitics (ITF)
@lru_cache(maxsize=None)
def _itf() -> tuple[dict[str, dict], dict[str, dict]]:
    f = itf_file()
    if not f.is_file():
        raise KitError(f"kit ITF file missing: {f}")
    cond, via = {}, {}
    for line in f.read_text().splitlines():
        m = re.match(r"\s*CONDUCTOR\s+(\w+)\s*\{(.*)\}", line)
        if m:
            cond[m.group(1)] = dict(re.findall(r"(\w+)=([\w.]+)", m.group(2)))
        m = re.match(r"\s*VIA\s+(\w+)\s*\{(.*)\}", line)
        if m:
            via[m.group(1)] = dict(re.findall(r"(\w+)=([\w.]+)", m.group(2)))
    return cond, via


def sheet_res(metal: str) -> float:
    """Ω/□ of a metal from the kit's ITF file."""
    return float(_itf()[0][metal]["RPSQ"])


def thickness(metal: str) -> float:
    return float(_itf()[0][metal]["THICKNESS"])


def via_res(via: str) -> float:
    """Ω per cut from the kit's ITF file ('Cont' to Activ is 'ContIntActiv')."""
    return float(_itf()[1][via]["RPV"])


# ---------------------------------------------------------------- electromigration
@lru_cache(maxsize=None)
def em_rules() -> dict:
    """Ixla's EM design rule (em_rules.yaml), validated."""
    from ixla.schema import Int, Map, Num, load
    return load(Map({"j_area_mA_per_um2": Num(0.1, 20), "via_cut_mA": Num(0.01, 5), "i_bias_max_mA": Num(0.1, 100),
                     "beta_min": Int(1, 2000), "bus_min_width_um": Num(0.1, 50),
                     "row_strap_min_width_um": Num(0.1, 50)}), Path(__file__).with_name("em_rules.yaml"))


def j_max(metal: str) -> float:
    """Allowed DC current per µm of line width (A/µm) for a metal, by Ixla's EM design rule:
    a cross-section current density limit times the layer thickness from the ITF."""
    e = em_rules()
    return e["j_area_mA_per_um2"] * 1e-3 * thickness(metal)


def em_width(current: float, metal: str) -> float:
    """Minimum line width (µm) for a DC current (A) by the EM design rule, never below min width."""
    return max(min_width(metal), abs(current) / j_max(metal))
