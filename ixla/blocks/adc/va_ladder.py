"""Verilog-A view of the flash-ADC reference ladders adc_ladder_b<B>_* (docs/adc_va.md): one
resistor per segment between the same taps, R from the kit's resistor card as the SPICE netlist
instantiates it.

    python -m ixla.blocks.adc.va_ladder [B ...] [--outdir D] [--no-compile]     (make adc-ladder-va)
"""
from __future__ import annotations

import re
import sys
from functools import lru_cache
from pathlib import Path

from ixla.blocks.adc import ladder as L
from ixla.blocks.adc.va import CELLS, cli, module_head, subckt_pins, write_va
from ixla.kit import KitError, ngspice_dir


@lru_cache(maxsize=8)
def rsil_card(corner: str = "res_typ", kind: str = "rsil") -> dict:
    """The kit's resistor card as its SPICE subckt evaluates it: the corner's sheet resistance
    (cornerRES.lib), the subckt's effective width and head resistance (resistors_mod.lib
    `.subckt <kind>`: weff = w + dw, rz = rzspec / w per head) and the r3_cmc model's width
    offset xw and temperature coefficients."""
    d = ngspice_dir() / "models"
    lib = (d / "cornerRES.lib").read_text(errors="replace")
    m = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}", lib, re.M | re.S | re.I)
    if not m:
        raise KitError(f"corner {corner} not in cornerRES.lib")
    rsh = re.search(rf"rsh_{kind}\s*=\s*([-\d.eE+]+)", m.group(1))
    mod = (d / "resistors_mod.lib").read_text(errors="replace")
    i = mod.find(f".subckt {kind} ")
    if rsh is None or i < 0:
        raise KitError(f"no {kind} in the kit's resistor models")
    sub = mod[i:mod.index(".ends", i)]

    def num(pat, text=sub):
        mm = re.search(pat, text, re.M | re.I)
        if not mm:
            raise KitError(f"{kind} card: no {pat}")
        return float(mm.group(1))
    dw = num(r"weff\s*=\s*w\s*\+\s*([-\d.eE+]+)")
    rzspec = num(r"rzspec\s*=\s*([-\d.eE+]+)")
    j = sub.lower().find(f".model rmod_{kind}")
    if j < 0:
        raise KitError(f"{kind} card: no .model rmod_{kind} in its subckt")
    card = sub[j:]
    out = dict(corner=corner, rsh=float(rsh.group(1)), dw=dw, rzspec=rzspec,
               xw=num(r"^\+\s*xw\s*=\s*([-\d.eE+]+)", card) * 1e-6,
               tc1=num(r"^\+\s*tc1\s*=\s*([-\d.eE+]+)", card), tc2=num(r"^\+\s*tc2\s*=\s*([-\d.eE+]+)", card))
    return out


def ladder_segment(b: int, corner: str = "res_typ") -> dict:
    """Resistance of one ladder segment as the SPICE netlist's kit subckt gives it:
    R = rsh * l / (w + dw + xw) + 2 * rzspec / w (body and two heads)."""
    p = L.design_params(b)
    w, l = L.geometry(p["kind"], p["r_seg"], p["l"], p["pitch_um"])
    c = rsil_card(corner, p["kind"])
    r = c["rsh"] * l * 1e-6 / (w * 1e-6 + c["dw"] + c["xw"]) + 2 * c["rzspec"] / (w * 1e-6)
    return dict(r=r, w=w, l=l, **c)


def ladder_va(b: int, corner: str = "res_typ") -> str:
    """Verilog-A text of adc_ladder_b<B>_*: 2^B resistors vrn - t1 - ... - vrp."""
    p = L.design_params(b)
    name = L.ladder_name(**p)
    pins = subckt_pins(L.spice_text(**p), name)
    seg = ladder_segment(b, corner)
    n = 2 ** b
    lines = []
    for s, lo, hi, _ in L.segments(b, p["n_dummy"]):
        if s.startswith("S"):
            lines.append(f"        I({lo}, {hi}) <+ V({lo}, {hi}) / r;")
    return module_head(name, pins, []) + f"""
    // {name}: the reference ladder (ixla.blocks.adc.ladder) as {n} resistors between its taps,
    // written by ixla.blocks.adc.va_ladder.  Segment: kit {p['kind']} w={seg['w']:g}u l={seg['l']:g}u at {corner}:
    // R = rsh l / (w + dw + xw) + 2 rzspec / w = {seg['rsh']:g} * {seg['l']:g} / {(seg['w'] * 1e-6 + seg['dw'] + seg['xw']) * 1e6:g} + 2 * {seg['rzspec'] * 1e6:g} / {seg['w']:g}
    // = {seg['r']:.6g} ohm (the kit's r3_cmc card as the SPICE netlist instantiates it).  The {p['n_dummy']}
    // dummy segment(s) per end (both terminals on one node) carry no current and are left out;
    // vss (the resistors' substrate) is a pin only.  Regenerate: make adc-ladder-va.  docs/adc_va.md.
    parameter real r_seg = {seg['r']:.8e} from (0:inf);   // ohm at tnom
    parameter real tc1 = {seg['tc1']:.6e};                 // 1/K
    parameter real tc2 = {seg['tc2']:.6e};                 // 1/K^2
    parameter real tnom = 27;                              // degC
    real r, dt;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        r = r_seg * (1 + tc1 * dt + tc2 * dt * dt);
{chr(10).join(lines)}
    end
endmodule
"""



def write(b: int, root: Path = CELLS, do_compile: bool = True) -> list[Path]:
    """build/cells/<cell>/<cell>.va (and .osdi) of the B-bit ladder."""
    n = L.ladder_name(**L.design_params(L.check_b(b)))
    return [write_va(ladder_va(b), Path(root) / n / f"{n}.va", do_compile)]


def main(argv=None) -> int:
    return cli("python -m ixla.blocks.adc.va_ladder", "write the ladders' Verilog-A views", {"b": write}, argv)


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.adc.va_ladder", main))
