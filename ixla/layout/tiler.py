"""The generic tiler: a leaf cell placed `n` times on a grid of pitch (px, py), rows filled
bottom-up with the last row centred, and the arrangement (number of columns) chosen for the
least bounding-box area.  What joins the tiles (straps, buses, taps) is the caller's: it is
drawn by a `plan(n, cols)` function that returns something with a `bbox` (klayout Box) and may
raise `Infeasible` for an arrangement its straps cannot serve.

Used by the HBT arrays (ixla.blocks.array.layout: npn13G2 units abutted into one p-tap mesh)
and meant for any leaf that abuts on a pitch (the ADC's comparator/ladder slices: cols=1).
"""
from __future__ import annotations

import math
from typing import Callable, TypeVar

import klayout.db as db

P = TypeVar("P")


class Infeasible(Exception):
    """An arrangement whose straps cannot be drawn within the pitch."""


def slots(n: int, cols: int) -> list[tuple[int, int]]:
    """(row, col) of each of `n` tiles in `cols` columns: rows fill bottom-up, the last
    (partial) row is centred."""
    out = []
    for r in range(math.ceil(n / cols)):
        k = min(cols, n - r * cols)
        off = (cols - k) // 2
        out += [(r, off + c) for c in range(k)]
    return out


def best_cols(n: int, plan: Callable[[int, int], P], col_range=None) -> int:
    """The number of columns whose plan has the least bounding-box area; ties go to the
    squarer one.  `plan(n, cols)` raises Infeasible for an arrangement it cannot draw."""
    best = None
    for cols in (col_range or range(1, n + 1)):
        try:
            p = plan(n, cols)
        except Infeasible:
            continue
        key = (p.bbox.area(), abs(math.log(p.bbox.width() / p.bbox.height())))
        if best is None or key < best[0]:
            best = (key, cols)
    if best is None:
        raise Infeasible(f"no arrangement of {n} tiles is feasible")
    return best[1]


def place(top: db.Cell, leaf: db.Cell, where: list[tuple[int, int]], px: int, py: int,
          trans: db.Trans | None = None) -> None:
    """Instantiate `leaf` in `top` at every (row, col) of `where` on the pitch (px, py) (dbu)."""
    t = trans or db.Trans()
    for r, c in where:
        top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(c * px, r * py) * t))
