"""Write a cell's views together: GDS, SPICE, CDL, xschem symbol, LEF into root/<cell>/, all or
none.  Everything is written into a private temporary folder beside the target, checked (the
layout's pin labels must be exactly the netlist's ports), then moved into place file by file
with os.replace, so a reader never sees a half-written view and a failure leaves nothing."""
from __future__ import annotations

import os
import shutil
import tempfile
from pathlib import Path
from typing import Callable

import klayout.db as db

from ixla.views import lef, pins, sym

VIEWS = ("gds", "spice", "cdl", "sym", "lef")


def publish(cell: db.Cell, ports: list[str], root: Path, *, views=VIEWS,
            spice: Callable[[], str] | None = None, cdl: Callable[[], str] | None = None,
            sides: dict[str, str] | None = None, title: str = "", uses: dict[str, str] | None = None,
            standalone_gds: bool = False) -> Path:
    """Views of `cell` into root/<cell.name>/; returns that folder.  `spice` and `cdl` give the
    netlist texts (called only when that view is asked for).  standalone_gds copies the cell's
    tree into a fresh layout first (for cells built inside a shared layout)."""
    name = cell.name
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    final = root / name
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=root))
    try:
        if "gds" in views:
            if standalone_gds:
                ly = db.Layout()
                ly.dbu = cell.layout().dbu
                ly.create_cell(name).copy_tree(cell)
                ly.write(str(tmp / f"{name}.gds"))
            else:
                cell.layout().write(str(tmp / f"{name}.gds"))
        texts = {}
        if "cdl" in views:
            texts["cdl"] = cdl()
        if "spice" in views:
            texts["spice"] = spice()
        if "sym" in views:
            texts["sym"] = sym.symbol(name, list(ports), sides=sides, title=title)
        if "lef" in views:
            texts["lef"] = lef.library([lef.macro(cell, uses or {})])
        for ext, t in texts.items():
            (tmp / f"{name}.{ext}").write_text(t)
        got = set(pins.cell_pins(cell))
        if got != set(ports):
            raise RuntimeError(f"{name}: GDS pins {sorted(got)} != ports {list(ports)}")
        final.mkdir(parents=True, exist_ok=True)
        for f in tmp.iterdir():
            os.replace(f, final / f.name)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return final
