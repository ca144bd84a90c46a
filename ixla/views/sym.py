"""xschem symbol of a subcircuit: a box with its pins (names and order from the netlist)."""
from __future__ import annotations

import re

_SIDES = {"B": "left", "C": "top", "E": "bottom", "SUB": "right"}


def symbol(name: str, ports: list[str], sides: dict[str, str] | None = None, title: str = "") -> str:
    """Pins are placed on the side given in `sides` (left/right/top/bottom; default left for
    unknown names); `format` passes them to the netlister in the subckt's port order."""
    sides = {**_SIDES, **(sides or {})}
    w, h = 80, 80
    per = {s: [p for p in ports if sides.get(p, "left") == s] for s in ("left", "right", "top", "bottom")}
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@spiceprefix@name @pinlist @symname\"\n"
           f"template=\"name=X1 spiceprefix=X\"\n}}",
           "V {}", "S {}", "E {}",
           f"L 4 {-w} {-h} {w} {-h} {{}}", f"L 4 {w} {-h} {w} {h} {{}}",
           f"L 4 {w} {h} {-w} {h} {{}}", f"L 4 {-w} {h} {-w} {-h} {{}}"]
    num = {p: i + 1 for i, p in enumerate(ports)}
    for side, ps in per.items():
        for i, p in enumerate(ps):
            t = (i + 1) / (len(ps) + 1)
            if side == "left":
                x, y, lx, ly = -w - 20, -h + 2 * h * t, -w, -h + 2 * h * t
            elif side == "right":
                x, y, lx, ly = w + 20, -h + 2 * h * t, w, -h + 2 * h * t
            elif side == "top":
                x, y, lx, ly = -w + 2 * w * t, -h - 20, -w + 2 * w * t, -h
            else:
                x, y, lx, ly = -w + 2 * w * t, h + 20, -w + 2 * w * t, h
            out.append(f"L 7 {x:g} {y:g} {lx:g} {ly:g} {{}}")
            out.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                       f"{{name={p} dir=inout sim_pinnumber={num[p]}}}")
            out.append(f"T {{{p}}} {lx + (5 if side == 'left' else -5 if side == 'right' else 2):g} "
                       f"{ly + (5 if side == 'top' else -15 if side == 'bottom' else -5):g} 0 0 0.2 0.2 "
                       f"{{{'hcenter=true' if side in ('top', 'bottom') else ''}}}")
    out.append(f"T {{@symname}} {-w + 5} {-10} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} {-w + 5} {h + 30} 0 0 0.2 0.2 {{}}")
    if title:
        out.append(f"T {{{title}}} {-w + 5} {10} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def symbol_pins(text: str) -> list[str]:
    """Pin names of an xschem symbol, in sim_pinnumber order."""
    pins = re.findall(r"^B 5 .*\{name=(\S+) .*sim_pinnumber=(\d+)", text, re.M)
    return [n for n, _ in sorted(pins, key=lambda t: int(t[1]))]
