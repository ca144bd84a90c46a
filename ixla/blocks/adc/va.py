"""Verilog-A view (the sixth view, `<cell>.va`, compiled by openvaf to `<cell>.osdi`) of the flash
ADC's leaf cells: the comparator adc_comp_*, the reference ladders adc_ladder_b<B>_*, the encoder
gate cells adc_<gate>_* and the encoders adc_enc_b<B> (docs/adc_va.md).

Every model has the transistor-level cell's pins in its SPICE subckt order (read from the subckt
line the cell's SPICE view writes) and is written from the cell's parameters and measured figures:

  comparator  clocked behavioural comparator: a latch node seeded while CLK is low by the input
              difference vd = (VIP - VIN) - (VRP - VRN) - offset - trim_step * code and
              regenerating with the measured time constant while CLK is high, so the decision
              time grows as tau ln(1/|vd|) (metastability included); an SR state that holds the
              decision through reset; full-swing outputs through a driver resistance; input,
              clock and CV^2 f supply charge from the measured figures (comp_figures()).
  ladder      one resistor per segment between the same taps, R from the kit's r3_cmc rsil card as
              the SPICE netlist instantiates it (sheet resistance of the corner, the subckt's
              effective width, the two heads), with its temperature coefficients.
  gates       combinational logic of the cell's truth table (inputs thresholded at VDD/2), an
              inertial delay and an output driver whose rise/fall resistance gives the measured
              transition times into the stated load; the flip-flop as master-slave track/hold.
  encoder     the encoder's gate netlist (bubble correction, Gray, binary) as logic at VDD/2 and
              one master-slave register per output bit, clock-to-output delay of the clock buffer
              plus the flip-flop as measured on the gate cells.

openvaf/OSDI in ngspice has no event statements (@cross, @timer) and no transition/absdelay
(they compile but do nothing or crash ngspice, measured), so every state lives on an internal node
as a charge: sampling and holding are switched conductances, delays are RC stages, decisions
are tanh thresholds.

Writers: ixla.blocks.adc.va_comp, va_ladder, va_logic (one module per family, so that make
rebuilds a family's view only when what it reads changes); proof: ixla.blocks.adc.va_check.
This module holds what they share.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.sim.ngspice import SimError, write_atomic
from ixla.views.va import compile_va

CELLS = BUILD / "cells"
WORK = BUILD / "sim" / "adc_va_check"   # proof and characterisation decks, their netlists and models
CN = 1e-15                 # F, normalising capacitance of the internal state nodes
VS = 0.02                  # V, width of the tanh thresholds at VDD/2
HEADER = '`include "constants.vams"\n`include "disciplines.vams"\n'


def subckt_pins(spice: str, name: str | None = None) -> list[str]:
    """Port list of the (first, or the named) .subckt line of a SPICE text."""
    for line in spice.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and (name is None or w[1] == name):
            return [x for x in w[2:] if "=" not in x]
    raise ValueError(f"no .subckt {name or ''} in the SPICE text")


def module_head(name: str, pins: list[str], internal: list[str]) -> str:
    s = HEADER + f"\nmodule {name}({', '.join(pins)});\n"
    s += f"    inout {', '.join(pins)};\n    electrical {', '.join(pins)};\n"
    if internal:
        s += f"    electrical {', '.join(internal)};\n"
    return s


def thr(v: str, vss: str = "VSS") -> str:
    """Logic level 0..1 of pin voltage `v` (against `vss`), threshold at vh = VDD/2."""
    return f"0.5 * (1 + tanh((V({v}, {vss}) - vh) / vs))"



def write_va(text: str, va: Path, do_compile: bool = True) -> Path:
    """Write a model text atomically (and compile it to the .osdi beside it)."""
    try:
        va.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(va, text)
    except OSError as e:
        raise SimError(f"cannot write {va}: {e.strerror or e}") from None
    if do_compile:
        compile_va(va)
    return va


def cli(prog: str, describe: str, families: dict, argv=None) -> int:
    """Shared command line of the writers: `prog [B ...] [--outdir D] [--no-compile]`;
    families: {None: write(outdir, compile)} or {"b": write(b, outdir, compile)}."""
    import argparse
    ap = argparse.ArgumentParser(prog=prog, description=describe)
    (kind, fn), = families.items()
    if kind == "b":
        ap.add_argument("b", nargs="*", type=int, help="resolution(s) (default 4 5 6)")
    ap.add_argument("--outdir", default=None, help="root of the cell folders (default build/cells)")
    ap.add_argument("--no-compile", action="store_true", help="write the .va only")
    a = ap.parse_args(argv)
    root = Path(a.outdir) if a.outdir else CELLS
    outs = [p for b in (a.b or [4, 5, 6]) for p in fn(b, root, not a.no_compile)] if kind == "b" \
        else fn(root, not a.no_compile)
    for p in outs:
        print(p)
    return 0


# ---------------------------------------------------------------- bench helpers
def dut_params(view: str, cell: str, nets: str, netlist: Path | None, osdi: Path | None, inst: str = "dut") -> dict:
    """Bench placeholders for the transistor-level subckt (view 'spice') or the model ('va')."""
    if view == "spice":
        return dict(dut_include=f".include {Path(netlist).resolve()}", pre="", dut_line=f"X{inst} {nets} {cell}")
    return dict(dut_include=f".model {cell}_va {cell}", pre=f"pre_osdi {Path(osdi).resolve()}",
                dut_line=f"N{inst} {nets} {cell}_va")


def net_file(text: str, where: Path, name: str) -> Path:
    where.mkdir(parents=True, exist_ok=True)
    f = where / f"{name}.spice"
    f.write_text(text)
    return f


def bench_tag(*parts) -> str:
    """build/sim/<tag> of a proof or characterisation deck."""
    return "adc_va_check/" + "_".join(str(x).replace(".", "p").replace("-", "m") for x in parts)


def cross(t, y, lvl, t0, t1, rising=None):
    """First crossing of lvl in [t0, t1] (rising True/False/None: either direction)."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m] - lvl
    for i in np.nonzero(np.sign(yy[:-1]) != np.sign(yy[1:]))[0]:
        if rising is None or (yy[i + 1] > yy[i]) == rising:
            return float(tt[i] - yy[i] * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))
    return None
