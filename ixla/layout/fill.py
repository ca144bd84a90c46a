"""Density fill of a finished tile: a block placed in a tile with Ixla's own dummy fill around
and inside it, so the kit's density rules (AFil.g*, GFil.g, M1-5 .j/.k and MnFil.h/.k,
TM1/TM2 .c/.d) can be checked on it.

`fill_tile(gds, top, margin)` reads the block, makes cell `<top>_tile` = the block + one fill
cell + a prBoundary rectangle (the density deck's chip area) `margin` µm outside the block's
bounding box, and returns the tile cell.  Fill shapes are drawn on the kit's `.filler`
purposes (x/22) only; they are floating and the LVS deck does not read them.

Every size, space and keep-out distance is a kit rule value read from the DRC deck's tech JSON
(ixla.layout.tech.rules()), with one Ixla choice on top: `metal_keepout`, the clearance of
metal fill from the block's own metal on the same layer (at least the kit's MFil_c), kept
wider than the rule to limit the fill's coupling onto the RF nets.

Patterns (each on a grid, a shape is kept only where it lies wholly inside the allowed area):
- Activ:filler squares AFil_size_x × AFil_size_y at AFil_space; each carries two GatPoly:filler
  stripes across it, END_CAP (GFil.j) end caps past its edges, GFil_c apart (GatPoly density rides on
  the Activ fill, as GFil.j permits).  Keep-out from the block's FEOL layers: the largest of
  AFil_c/AFil_c1/AFil_d/AFil_e/GFil_d/GFil_e/GFil_f plus the stripe's end cap; NWell, nBuLay and
  PWell:block are excluded whole (plus AFil_i).
- Metal1-5:filler rectangles MFil_size_x × MFil_size_y at MFil_space, `metal_keepout` from the
  same metal, M*Fil.d (MFil_d) from TRANS.
- TopMetal1/2:filler rectangles TM*Fil_size_x × _size_y at TM*Fil_space, TM*Fil_c from the same
  metal and from MIM (TopMetal1), TM*Fil_d from TRANS.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ixla.layout import tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TOPMETALS = ("TopMetal1", "TopMetal2")
FEOL_KEEP = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "SalBlock", "TRANS", "PolyRes",
             "EmWind", "BiWind", "EmPoly", "BasPoly", "ThickGateOx", "Activ.nofill", "GatPoly.nofill")
# GatPoly:filler end cap past Activ:filler: the kit's rule GFil.j is 0.18 µm (sg13g2_maximal.drc;
# the tech JSON's GFil_j key holds another value), taken up to the 0.1 µm step used here
END_CAP = 0.2
FEOL_WHOLE = ("NWell", "nBuLay", "PWell.block", "nSD.block")


def _layer(name: str) -> tuple[int, int]:
    """'Metal1' -> drawing layer, 'Metal1.nofill' -> that purpose."""
    if "." in name:
        n, p = name.split(".", 1)
        return tech.layer(n, p)
    return tech.layer(name)


def _r(key: str) -> float:
    return tech.rule(key)


def _um(x: float) -> int:
    return tech.to_dbu(x)


def _region(cell, name: str) -> db.Region:
    ly = cell.layout()
    ln, dt = _layer(name)
    li = ly.find_layer(ln, dt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def _grid_boxes(area: db.Box, w: float, h: float, sx: float, sy: float, offset=(0.0, 0.0)):
    """Rectangles w × h at pitch (w+sx, h+sy) covering `area` (dbu box); return a Region."""
    reg = db.Region()
    pw, ph = _um(w + sx), _um(h + sy)
    bw, bh = _um(w), _um(h)
    y = area.bottom + _um(offset[1])
    while y + bh <= area.top:
        x = area.left + _um(offset[0])
        while x + bw <= area.right:
            reg.insert(db.Box(x, y, x + bw, y + bh))
            x += pw
        y += ph
    return reg


def _keep(cands: db.Region, allowed: db.Region) -> db.Region:
    """The candidate shapes that lie wholly inside `allowed`."""
    return cands.inside(allowed)


@dataclass
class FillReport:
    tile_um: tuple          # (w, h)
    density: dict           # layer -> fraction of the tile area (block + fill)
    fill_shapes: dict       # layer -> number of fill shapes


def fill_tile(gds: str | Path, top: str, margin: float = 20.0, metal_keepout: float = 1.0,
              density_margin: float = 0.03, layout: db.Layout | None = None):
    """Read `top` from `gds` into `layout` (keep a reference to it: a klayout Cell does not
    keep its Layout alive) and return (tile cell, FillReport); the tile is `<top>_tile`."""
    ly = layout or db.Layout()
    ly.read(str(gds))
    block = ly.cell(top)
    if block is None:
        raise ValueError(f"{gds}: no cell {top}")
    tile = ly.create_cell(f"{top}_tile")
    fill = ly.create_cell(f"{top}_fill")
    tile.insert(db.CellInstArray(block.cell_index(), db.Trans()))
    tile.insert(db.CellInstArray(fill.cell_index(), db.Trans()))
    bb = block.bbox()
    m = _um(margin)
    area = db.Box(bb.left - m, bb.bottom - m, bb.right + m, bb.top + m)
    tile.shapes(ly.layer(*tech.layer("prBoundary"))).insert(area)
    chip = db.Region(area)
    counts = {}

    def put(name, purpose, reg):
        li = ly.layer(*tech.layer(name, purpose))
        fill.shapes(li).insert(reg)
        counts[name] = counts.get(name, 0) + reg.count()

    # FEOL: Activ squares with two GatPoly stripes across each
    aw, ah, asp = _r("AFil_size_x"), _r("AFil_size_y"), _r("AFil_space")
    cap = END_CAP
    sep = max(_r("AFil_c"), _r("AFil_c1"), _r("AFil_d"), _r("AFil_e"), _r("GFil_d"), _r("GFil_e"),
              _r("GFil_f")) + cap
    keep = db.Region()
    for nm in FEOL_KEEP:
        keep += _region(block, nm)
    keep_whole = db.Region()
    for nm in FEOL_WHOLE:
        keep_whole += _region(block, nm)
    blocked = keep.sized(_um(sep)) + keep_whole.sized(_um(max(sep, _r("AFil_i"))))
    allowed = chip.sized(-_um(1.0)) - blocked
    # the kit's pattern first; larger squares (up to AFil_a, AFil_b apart) until the global
    # Activ density clears AFil_g with `density_margin` to spare
    a_chip = chip.area()
    a_drawn = (_region(block, "Activ") + _region(block, "Activ.mask")).merged().area()
    target = _r("AFil_g") + density_margin
    best = None
    for k in range(9):
        w = min(_r("AFil_a"), aw + 0.2 * k)
        sp = max(_r("AFil_b"), _r("GFil_c") + 2 * cap, asp - 0.2 * k)   # stripes of neighbours GFil_c apart
        sq = _keep(_grid_boxes(area, w, w * ah / aw, sp, sp, (sp / 2, sp / 2)), allowed)
        if best is None or sq.area() > best[2].area():
            best = (w, sp, sq)
        if (a_drawn + sq.area()) / a_chip >= target:
            best = (w, sp, sq)
            break
    w, sp, squares = best
    put("Activ", "filler", squares)
    gw = (_um(w * ah / aw) * tech.DBU - _r("GFil_c")) / 2 - 0.1      # two stripes, GFil_c apart, 0.1 inside
    gw = tech.to_dbu(gw) * tech.DBU
    gap = (_um(w * ah / aw) - 2 * _um(gw) - _um(0.2)) * tech.DBU     # between the stripes >= GFil_c
    if gw < _r("GFil_b"):
        raise ValueError("GatPoly fill stripe narrower than GFil_b")
    stripes = db.Region()
    for b in squares.each():
        bx = b.bbox()
        y0 = bx.bottom + _um(0.1)
        for k in range(2):
            ya = y0 + k * (_um(gw) + _um(gap))
            stripes.insert(db.Box(bx.left - _um(cap), ya, bx.right + _um(cap), ya + _um(gw)))
    put("GatPoly", "filler", stripes)

    # Metal1-5
    trans = _region(block, "TRANS")
    for mt in METALS:
        mw, mh, ms = _r("MFil_size_x"), _r("MFil_size_y"), _r("MFil_space")
        ko = max(_r("MFil_c"), metal_keepout)
        blocked = (_region(block, mt).sized(_um(ko)) + trans.sized(_um(_r("MFil_d")))
                   + _region(block, f"{mt}.nofill") + _region(block, "NoMetFiller"))
        allowed = chip.sized(-_um(0.5)) - blocked
        put(mt, "filler", _keep(_grid_boxes(area, mw, mh, ms, ms, (ms / 2, ms / 2)), allowed))

    # TopMetal1/2
    mim = _region(block, "MIM")
    for k, mt in enumerate(TOPMETALS, 1):
        p = f"TM{k}Fil_"
        tw, th, ts = _r(p + "size_x"), _r(p + "size_y"), _r(p + "space")
        blocked = (_region(block, mt).sized(_um(_r(p + "c"))) + trans.sized(_um(_r(p + "d")))
                   + _region(block, f"{mt}.nofill") + _region(block, "NoMetFiller"))
        if mt == "TopMetal1":
            blocked += mim.sized(_um(_r(p + "c")))
        allowed = chip.sized(-_um(1.0)) - blocked
        put(mt, "filler", _keep(_grid_boxes(area, tw, th, ts, ts, (ts / 2, ts / 2)), allowed))

    rep = FillReport(tile_um=(area.width() * tech.DBU, area.height() * tech.DBU),
                     density=densities(tile, chip), fill_shapes=counts)
    return tile, rep


def densities(tile, chip: db.Region) -> dict:
    """Fraction of the chip area covered, per density layer, as the kit's density deck sums
    it: drawing + filler (+ Activ mask), minus slits for the metals."""
    out = {}
    a_chip = chip.area()
    for nm in ("Activ", "GatPoly") + METALS + TOPMETALS:
        reg = _region(tile, nm) + _region(tile, f"{nm}.filler")
        if nm == "Activ":
            reg += _region(tile, "Activ.mask")
        reg = reg.merged() & chip
        out[nm] = reg.area() / a_chip
    return out


def write_tile(gds: str | Path, top: str, out: str | Path, **kw) -> FillReport:
    """Fill and write the tile `<top>_tile` (with the block and its sub-cells) to `out`."""
    ly = db.Layout()
    tile, rep = fill_tile(gds, top, layout=ly, **kw)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.clear_cells()
    opt.add_cell(tile.cell_index())
    ly.write(str(out), opt)
    return rep


def main(argv=None) -> int:
    a = sys.argv[1:] if argv is None else argv
    if len(a) not in (3, 4):
        print("usage: python -m ixla.layout.fill GDS TOP OUT.gds [MARGIN_UM]", file=sys.stderr)
        return 2
    rep = write_tile(a[0], a[1], a[2], **({"margin": float(a[3])} if len(a) == 4 else {}))
    print(f"{a[1]}_tile {rep.tile_um[0]:.1f} x {rep.tile_um[1]:.1f} um: " +
          ", ".join(f"{k} {v * 100:.1f}%" for k, v in rep.density.items()))
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.layout.fill", main))
