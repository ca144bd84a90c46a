"""Small drawing helpers shared by every block: boxes, via arrays, contact fills, pins.

All coordinates are integer database units (1 nm) on the kit's 5 nm grid.
"""
from __future__ import annotations

import klayout.db as db

from ixla.layout import tech


def li(layout: db.Layout, name: str, purpose: str = "drawing") -> int:
    """Layer index of a kit layer in `layout` (created on first use)."""
    l, d = tech.layer(name, purpose)
    return layout.layer(l, d)


def _g() -> int:
    return round(tech.grid() / tech.DBU)


def snap_down(v: int) -> int:
    g = _g()
    return (v // g) * g


def cut_array(box: db.Box, size_um: float, space_um: float, space_array_um: float,
              array_nr: int) -> list[db.Box]:
    """The largest centred array of square cuts (size) that fits inside `box`; cut spacing
    becomes space_array when the array is at least array_nr × array_nr (rules V*.b1 / Cnt.b1)."""
    s = tech.to_dbu(size_um)

    def fit(length: int, sp: int) -> int:
        return max(0, (length + sp) // (s + sp))

    sp = tech.to_dbu(space_um)
    nx, ny = fit(box.width(), sp), fit(box.height(), sp)
    if nx >= array_nr and ny >= array_nr:
        sp = tech.to_dbu(space_array_um)
        nx, ny = fit(box.width(), sp), fit(box.height(), sp)
    if nx == 0 or ny == 0:
        return []
    used_x, used_y = nx * s + (nx - 1) * sp, ny * s + (ny - 1) * sp
    x0 = snap_down(box.left + (box.width() - used_x) // 2)
    y0 = snap_down(box.bottom + (box.height() - used_y) // 2)
    return [db.Box(x0 + i * (s + sp), y0 + j * (s + sp), x0 + i * (s + sp) + s, y0 + j * (s + sp) + s)
            for i in range(nx) for j in range(ny)]


def via_cuts(via: str, lower: db.Box, upper: db.Box) -> list[db.Box]:
    """Via cuts of `via` (Via1..Via4) in the overlap of a lower and an upper metal box,
    with the end-cap enclosure (Vx.c1) along the overlap's long side and the side enclosure
    (Vx.c) across it."""
    r = tech.via_rules(via)
    e, s = tech.to_dbu(r["enc_end"]), tech.up_dbu(r["enc"])
    area = (lower & upper)
    if area.empty():
        return []
    area = area.enlarged(-e, -s) if area.width() >= area.height() else area.enlarged(-s, -e)
    if area.empty() or area.width() <= 0 or area.height() <= 0:
        return []
    return cut_array(area, r["size"], r["space"], r["space_array"], int(tech.rule("Vn_b1_nr")))


def contact_fill(region: db.Region, bbox: db.Box) -> list[db.Box]:
    """Contacts on a global grid inside `region` (e.g. a p-tap ring), each enclosed by the
    region by Cnt.c (Activ enclosure); pitch = size + the array spacing Cnt.b1."""
    c = tech.cont_rules()
    s, sp = tech.to_dbu(c["size"]), tech.to_dbu(c["space_array"])
    enc = tech.to_dbu(c["enc_activ"])
    inner = region.sized(-enc)
    pitch = s + sp
    out = []
    x0 = (bbox.left // pitch) * pitch
    y0 = (bbox.bottom // pitch) * pitch
    y = y0
    while y + s <= bbox.top:
        x = x0
        row = db.Region()
        while x + s <= bbox.right:
            row.insert(db.Box(x, y, x + s, y + s))
            x += pitch
        out.extend(p.bbox() for p in (row.inside(inner)).each())
        y += pitch
    return out


def pin(cell: db.Cell, metal: str, box: db.Box, name: str) -> None:
    """A pin: the rectangle on <metal>.pin and a label on <metal>.text at its centre
    (the layers the kit's LVS deck reads port names from)."""
    ly = cell.layout()
    cell.shapes(li(ly, metal, "pin")).insert(box)
    cell.shapes(li(ly, metal, "text")).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
