"""CDL (LVS) netlist of a cell in the element form the kit's LVS deck reads:
`Q1 C B E SUB npn13G2 le=0.9u we=0.07u Nx=1` (no X prefix)."""
from __future__ import annotations


def subckt(name: str, ports: list[str], devices: list[tuple[str, list[str], str, dict]]) -> str:
    """devices: (instance name with its CDL letter, nets, model, params)."""
    lines = [f"* {name}: LVS netlist written by ixla", f".SUBCKT {name} {' '.join(ports)}"]
    for inst, nets, model, params in devices:
        ps = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{inst} {' '.join(nets)} {model} {ps}".rstrip())
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def parse_devices(text: str) -> list[tuple[str, tuple[str, ...], str, dict]]:
    """(instance, nets, model, params) of every element line of a CDL or SPICE subckt
    (X-prefixed subckt calls are read with their last non-param token as the model)."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] in "*." or line[0] == "+":
            continue
        tok = line.split()
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        pos = [t for t in tok if "=" not in t]
        out.append((pos[0], tuple(pos[1:-1]), pos[-1], params))
    return out
