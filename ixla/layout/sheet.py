"""Several cells' GDS files in one library, side by side under one top cell: one run of the kit's
DRC deck (density aside) then covers every cell, each keeping its own LVS against its CDL.
Child cells (the kit's PCell variants, KLayout's library cells) get their cell's name as a prefix,
so equal names from different files never clash; KLayout's context cell is dropped."""
from __future__ import annotations

from pathlib import Path

import gdstk


def merge(cells: list[tuple[Path, str]], out: Path, top: str | None = None, gap_um: float = 10.0,
          lib_name: str = "ixla_sheet") -> Path:
    """Write the cells (GDS file, top cell name) into one GDS at `out`; with `top`, also a cell of
    that name placing them in a row, `gap_um` apart, for one DRC run over all of them."""
    lib = gdstk.Library(lib_name, unit=1e-6, precision=1e-9)
    tops = []
    for gds, name in cells:
        src = gdstk.read_gds(str(gds))
        keep = [c for c in src.cells if c.name != "$$$CONTEXT_INFO$$$"]
        if name not in {c.name for c in keep}:
            raise ValueError(f"{gds}: no cell {name}")
        for c in keep:
            if c.name != name:
                c.name = f"{name}__{c.name}"
        for c in keep:
            lib.add(c)
        tops.append(next(c for c in keep if c.name == name))
    if top:
        t = gdstk.Cell(top)
        x = 0.0
        for c in tops:
            (x0, y0), (x1, _) = c.bounding_box()
            t.add(gdstk.Reference(c, (x - x0, -y0)))
            x += (x1 - x0) + gap_um
        lib.add(t)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def placed(gds: Path, top: str) -> list[str]:
    """The cells `top` of `gds` places, in order (what one DRC run of that top cell covered)."""
    lib = gdstk.read_gds(str(gds))
    t = next((c for c in lib.cells if c.name == top), None)
    if t is None:
        raise ValueError(f"{gds}: no cell {top}")
    return [r.cell.name if hasattr(r.cell, "name") else str(r.cell) for r in t.references]
