"""The stated package model of an LNA cell: bond wire per pin and bond pad, in every bench.

A pin reaches the board (the benches' node 0 and their 50 ohm ports) through `wires` parallel
round bond wires of `length_mm` and `diameter_um` (gold) from a bond pad of `pad_side_um`:
- self inductance of a straight round wire, L = (mu0 l / 2 pi) (ln(2 l / r) - 3/4)
  (F. W. Grover, "Inductance Calculations", 1946, ch. 4, straight round wire at high
  frequency); mutual inductance of two parallel wires of length l at distance d,
  M = (mu0 l / 2 pi) (ln(2 l / d) - 1 + d / l) (ibid., d << l); k wires of one pin at
  `pitch_um` side by side: L_pin = (L + sum over pairs 2 M) / k^2;
- series resistance at `F_SKIN_HZ` from the skin depth of gold (rho 2.44e-8 ohm m), never
  below the DC resistance;
- pad capacitance to the die's substrate: a `pad_side_um` square of stacked TopMetal2 and
  TopMetal1 whose lowest plate (TopMetal1) lies above the field oxide by the sum of the
  dielectric and conductor thicknesses below it in the kit's interconnect tech file
  (sg13g2_typ.itf), eps_r of those oxides; area term plus the fringe of a thick plate by
  T. Sakurai and K. Tamaru, "Simple formulas for two- and three-dimensional capacitances",
  IEEE Trans. Electron Devices 30(2), 1983, eq. (2):
  C / L = eps (1.15 w / h + 2.80 (t / h)^0.222), applied along both sides of the square.
The pad capacitance hangs on the die side of the pin, to the die's substrate (the bias ground
pin's die node; the kit's bondpad model is an empty placeholder and adds nothing).  Mutual
coupling between the wires of different pins is not modelled.

The benches' device under test is written by `dut()`: the cell instance on die nodes d_<pin>,
the package between them and the bench nets; without a package, the cell on the bench nets.  A
pin the package does not list is not bonded: the bench drives it on the die (IREF, from the
receiver's own bias generator on the same die).
"""
from __future__ import annotations

import math
import re
from functools import lru_cache

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
RHO_AU = 2.44e-8          # ohm m, gold at 20 C
F_SKIN_HZ = 2e9           # the resistance is taken at the band's upper middle
# the bench net of each pin of the LNA cells (a pin not listed is its own name, lower case)
BOARD = {"GND": "0", "GNDRF": "0", "GNDB": "0"}
SUBSTRATE_PINS = ("GNDB", "GND")    # the pin whose die node is the substrate (pad capacitance's return)


def wire_l(length_m: float, diameter_m: float) -> float:
    """Self inductance (H) of a straight round wire (Grover, high-frequency form)."""
    r = diameter_m / 2
    return MU0 * length_m / (2 * math.pi) * (math.log(2 * length_m / r) - 0.75)


def wire_m(length_m: float, dist_m: float) -> float:
    """Mutual inductance (H) of two parallel wires of equal length at distance dist_m."""
    return MU0 * length_m / (2 * math.pi) * (math.log(2 * length_m / dist_m) - 1 + dist_m / length_m)


def pin_l(wires: int, length_m: float, diameter_m: float, pitch_m: float) -> float:
    """Inductance of `wires` equal parallel wires side by side at `pitch_m` carrying equal currents."""
    if wires < 1:
        raise ValueError(f"a pin needs at least one bond wire, got {wires}")
    total = wires * wire_l(length_m, diameter_m)
    for i in range(wires):
        for j in range(i + 1, wires):
            total += 2 * wire_m(length_m, (j - i) * pitch_m)
    return total / wires ** 2


def wire_r(wires: int, length_m: float, diameter_m: float, f_hz: float = F_SKIN_HZ) -> float:
    """Series resistance (ohm) of the pin's wires at f_hz (skin effect), at least the DC one."""
    r = diameter_m / 2
    delta = math.sqrt(RHO_AU / (math.pi * f_hz * MU0))
    rdc = RHO_AU * length_m / (math.pi * r * r)
    rac = RHO_AU * length_m / (2 * math.pi * r * min(delta, r))
    return max(rdc, rac) / wires


@lru_cache(maxsize=1)
def _stack() -> list[tuple[str, str, float, float]]:
    """The kit's typical ITF as (kind, name, thickness um, eps_r) from the top down."""
    from ixla.kit import KitError, kit_root
    itf = kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    if not itf.is_file():
        raise KitError(f"kit tech file missing: {itf}")
    out = []
    for m in re.finditer(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", itf.read_text(), re.M):
        kv = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", m.group(3)))
        out.append((m.group(1), m.group(2), float(kv["THICKNESS"]), float(kv.get("ER", "nan"))))
    if not out:
        raise KitError(f"{itf}: no DIELECTRIC/CONDUCTOR lines")
    return out


def pad_geometry() -> dict:
    """Height of TopMetal1's bottom above the field oxide's bottom (um), the thickness of the
    TopMetal1..TopMetal2 stack (um) and the thickness-weighted eps_r of the oxides below it,
    from the kit's ITF."""
    st = _stack()
    names = [n for _, n, _, _ in st]
    for need in ("TopMetal2", "TopMetal1", "fox"):
        if need not in names:
            raise ValueError(f"kit ITF has no {need}: cannot place the pad")
    i_tm2, i_tm1, i_fox = names.index("TopMetal2"), names.index("TopMetal1"), names.index("fox")
    below = st[i_tm1 + 1:i_fox + 1]
    h = sum(t for _, _, t, _ in below)
    diel = [(t, er) for k, _, t, er in below if k == "DIELECTRIC"]
    er = sum(t * e for t, e in diel) / sum(t for t, _ in diel)
    t_stack = sum(t for _, _, t, _ in st[i_tm2:i_tm1 + 1])
    return {"h_um": h, "t_um": t_stack, "eps_r": er}


def pad_c(side_m: float) -> float:
    """Capacitance (F) of a square TopMetal2+TopMetal1 pad to the substrate (Sakurai-Tamaru)."""
    g = pad_geometry()
    h, t, eps = g["h_um"] * 1e-6, g["t_um"] * 1e-6, EPS0 * g["eps_r"]
    area = eps * side_m * side_m / h
    fringe = eps * 2.80 * (t / h) ** 0.222 * 2 * side_m      # both edges along both directions
    return area + fringe


def pin_model(pkg: dict, pin: str) -> dict:
    """{'l': H, 'r': ohm, 'c': F (0 for the substrate pin)} of one pin in the package data."""
    p = pkg["pins"].get(pin)
    if p is None:
        raise ValueError(f"package: no entry for pin {pin}")
    d = float(pkg["wire_diameter_um"]) * 1e-6
    ln = float(p["length_mm"]) * 1e-3
    k = int(p["wires"])
    c = 0.0 if pin in SUBSTRATE_PINS else k * pad_c(float(pkg["pad_side_um"]) * 1e-6)      # a pad per wire
    return {"l": pin_l(k, ln, d, float(pkg["pitch_um"]) * 1e-6), "r": wire_r(k, ln, d), "c": c}


def table(pkg: dict, pins) -> list[dict]:
    """One row per bonded pin: wires, length, L (nH), R (ohm), pad C (fF): the datasheet's and the docs'."""
    out = []
    for pin in (p for p in pins if bonded(p, pkg)):
        m = pin_model(pkg, pin)
        p = pkg["pins"][pin]
        out.append({"pin": pin, "wires": int(p["wires"]), "length_mm": float(p["length_mm"]),
                    "l_nh": m["l"] * 1e9, "r_ohm": m["r"], "c_ff": m["c"] * 1e15})
    return out


def board_net(pin: str, suffix: str = "") -> str:
    """The bench net a pin of the cell reaches on the board (ground pins: node 0)."""
    return BOARD.get(pin, pin.lower() + suffix)


def bonded(pin: str, pkg: dict | None) -> bool:
    """Whether the package bonds the pin (a pin it does not list is driven on the die, e.g. IREF
    by the receiver's own bias generator)."""
    return pkg is not None and pin in pkg["pins"]


def die_net(pin: str, pkg: dict | None, suffix: str = "") -> str:
    """The bench node the cell's pin sits on: d_<pin> behind a package, else its board net."""
    if not bonded(pin, pkg):
        return board_net(pin, suffix)
    return f"d_{pin.lower()}{suffix}"


def lines(pins, pkg: dict, suffix: str = "", title: str = "") -> list[str]:
    """The package model's SPICE lines between the bench nets and the die nodes d_<pin>: each
    pin's wires as one L in series with R, its pads' capacitance from the die node to the
    substrate pin's die node."""
    sub = [p for p in pins if p in SUBSTRATE_PINS]
    if len(sub) != 1:
        raise ValueError(f"package: the cell's pins {list(pins)} hold no single substrate pin {SUBSTRATE_PINS}")
    out = [f"* package model (stated, ixla.blocks.lna.package): bond wires and pads{title}"]
    for p in pins:
        if not bonded(p, pkg):
            out.append(f"* {p}: not bonded (driven on the die)")
            continue
        m = pin_model(pkg, p)
        tag, dn = f"{p.lower()}{suffix}", die_net(p, pkg, suffix)
        out.append(f"Lpk_{tag} {board_net(p, suffix)} pk_{tag} {m['l']:.6g}")
        out.append(f"Rpk_{tag} pk_{tag} {dn} {m['r']:.6g}")
        if m["c"]:
            out.append(f"Cpad_{tag} {dn} {die_net(sub[0], pkg, suffix)} {m['c']:.6g}")
    return out


def dut(cell: str, pins, pkg: dict | None, suffix: str = "") -> str:
    """The device under test of a bench: instance Xdut<suffix> of `cell` on its pins, and with
    `pkg` the package model between its die nodes and the bench nets (lines())."""
    inst = f"Xdut{suffix} {' '.join(die_net(p, pkg, suffix) for p in pins)} {cell}"
    if pkg is None:
        return inst
    return "\n".join(lines(pins, pkg, suffix, f" of {cell}") + [inst])
