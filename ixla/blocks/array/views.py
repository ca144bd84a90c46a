"""All views of one npn13G2 array under build/cells/hbt_array_n<N>/: .gds, .spice, .cdl,
.sym, .lef (the .va view is written by ixla.blocks.array.va).  Files appear together or not at all:
they are written in a scratch folder and moved into place only when every view succeeded."""
from __future__ import annotations

from pathlib import Path

from ixla import BUILD
from ixla.blocks.array import layout as arr
from ixla.views import cdl, spice
from ixla.views.publish import VIEWS, publish

CELLS = BUILD / "cells"
UNIT_CDL = {"le": "0.9u", "we": "0.07u", "Nx": 1}
UNIT_SPICE = {"Nx": 1, "le": "0.9e-6", "we": "0.07e-6"}
USES = {"SUB": "GROUND"}


def cdl_text(name: str, n: int) -> str:
    devs = [(f"Q{i + 1}", list(arr.PORTS), "npn13G2", UNIT_CDL) for i in range(n)]
    return cdl.subckt(name, list(arr.PORTS), devs)


def spice_text(name: str, p: arr.Plan) -> str:
    r = arr.strap_resistance(p)
    res = [(f"Rstrap_{t.lower()}", t, f"{t.lower()}_i", r[t], f"{t} strap+vias (ITF sheet/via R)")
           for t in ("C", "B", "E")]
    devs = [(f"XQ{i + 1}", ["c_i", "b_i", "e_i", "SUB"], "npn13G2", UNIT_SPICE) for i in range(p.n)]
    hdr = (f"{p.n} units in {p.rows} rows x {p.cols} columns; straps sized for "
           f"{p.currents['total'] * 1e3:.3g} mA total")
    return spice.subckt(name, list(arr.PORTS), devs, res, header=hdr)


def write_array(n, root: Path = CELLS, views=VIEWS) -> Path:
    """Build hbt_array_n<N> and write its views into root/<cell>/ (together or not at all).
    Raises ArrayError on a bad N before writing anything."""
    n = arr.check_n(n)
    name = arr.array_name(n)
    cell = arr.hbt_array(n)
    p = arr.array_plan(n)
    return publish(cell, list(arr.PORTS), root, views=views, spice=lambda: spice_text(name, p),
                   cdl=lambda: cdl_text(name, n), title=f"{n} x npn13G2 le=0.9u we=0.07u", uses=USES)
