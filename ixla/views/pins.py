"""Pins of a cell as its GDS says: top-level labels on <metal>.text and the <metal>.pin
rectangles under them.  The symbol, LEF and netlist writers take their pin lists from here,
so every view names exactly the pins the layout carries."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ixla.layout import tech


def metal_layers() -> list[str]:
    return ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def cell_pins(cell: db.Cell) -> dict[str, tuple[str, list[db.Box]]]:
    """{port: (metal, [pin boxes in dbu])} from the cell's own (not its children's) shapes."""
    ly = cell.layout()
    out: dict[str, tuple[str, list[db.Box]]] = {}
    for m in metal_layers():
        try:
            tl, pl = tech.layer(m, "text"), tech.layer(m, "pin")
        except Exception:
            continue
        ti, pi = ly.find_layer(*tl), ly.find_layer(*pl)
        if ti is None:
            continue
        boxes = [s.bbox() for s in cell.shapes(pi).each()] if pi is not None else []
        for s in cell.shapes(ti).each():
            if not s.is_text():
                continue
            p = db.Point(s.text_pos.x, s.text_pos.y)
            hit = [b for b in boxes if b.contains(p)]
            name = s.text_string
            if name in out:
                raise ValueError(f"{cell.name}: pin {name} labelled twice")
            out[name] = (m, hit)
    return out


def gds_pins(gds: str | Path, topcell: str) -> dict[str, tuple[str, list[db.Box]]]:
    ly = db.Layout()
    ly.read(str(gds))
    return cell_pins(ly.cell(topcell))
