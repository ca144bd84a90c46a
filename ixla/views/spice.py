"""Simulation netlist (ngspice) of a cell: a .subckt calling the kit's model subckts
(`X… npn13G2`), plus the lumped series resistances the drawn straps add, if given."""
from __future__ import annotations


def subckt(name: str, ports: list[str], devices: list[tuple[str, list[str], str, dict]],
           resistors: list[tuple[str, str, str, float, str]] = (), header: str = "") -> str:
    """devices: (instance, nets, kit subckt name, params); resistors: (name, n1, n2, ohms, comment)."""
    lines = [f"* {name}: simulation netlist written by ixla (kit models: npn13G2 from sg13g2_hbt_mod.lib)"]
    lines += [f"* {h}" for h in header.splitlines() if h]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for rn, a, b, ohm, comment in resistors:
        lines.append(f"{rn} {a} {b} {ohm:.6g}  $ {comment}")
    for inst, nets, model, params in devices:
        ps = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{inst} {' '.join(nets)} {model} {ps}".rstrip())
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
