"""LEF MACRO of a cell from its GDS: SIZE from the bounding box, PINs on their drawn metal
(from the pin rectangles under the labels), OBS = all other drawn metal per layer."""
from __future__ import annotations

import re

import klayout.db as db

from ixla.layout import tech
from ixla.views.pins import cell_pins, metal_layers


def _um(v: int) -> str:
    return f"{v * tech.DBU:.3f}"


def _rects(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(1):      # horizontal slabs: rectangles for Manhattan
            out.append(t.bbox())
    return out


def macro(cell: db.Cell, uses: dict[str, str] | None = None) -> str:
    uses = uses or {}
    ly = cell.layout()
    bb = cell.bbox()
    pins = cell_pins(cell)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} {_um(bb.left)} {_um(bb.bottom)} ;",
             f"  ORIGIN {_um(-bb.left)} {_um(-bb.bottom)} ;",
             f"  SIZE {_um(bb.width())} BY {_um(bb.height())} ;", "  SYMMETRY X Y ;"]
    pin_region: dict[str, db.Region] = {}
    for name, (metal, boxes) in pins.items():
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {uses.get(name, 'SIGNAL')} ;",
                  "    PORT", f"      LAYER {metal} ;"]
        for b in boxes:
            lines.append(f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
            pin_region.setdefault(metal, db.Region()).insert(b)
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for m in metal_layers():
        try:
            idx = ly.find_layer(*tech.layer(m))
        except Exception:
            continue
        if idx is None:
            continue
        reg = db.Region(cell.begin_shapes_rec(idx))
        if reg.is_empty():
            continue
        reg -= pin_region.get(m, db.Region())
        rects = _rects(reg)
        if rects:
            lines.append(f"    LAYER {m} ;")
            lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in rects]
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


def library(macros: list[str]) -> str:
    """Join MACRO texts into one LEF library (one header, END LIBRARY)."""
    body = []
    for i, m in enumerate(macros):
        text = m.replace("END LIBRARY", "")
        if i:
            text = re.sub(r"^(VERSION|BUSBITCHARS|DIVIDERCHAR)[^\n]*\n", "", text, flags=re.M)
        body.append(text.strip() + "\n")
    return "\n".join(body) + "END LIBRARY\n"


def lef_pins(text: str) -> dict[str, str]:
    """{pin: metal} of the first MACRO in a LEF text."""
    return dict(re.findall(r"^\s*PIN (\S+)\s*\n(?:.*\n)*?\s*LAYER (\S+) ;", text, re.M))


def lef_size(text: str) -> tuple[float, float]:
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    return float(m.group(1)), float(m.group(2))
