"""Cross-check of the layout areas every datasheet reports: the primary figure is KLayout's
bounding box of the cell (ixla.blocks.lna.signoff.layout_summary for lna_n64, the converter
layout's for adc_b<B>, ixla.blocks.lna.area for the lna_n<N> table); the second reads the GDS
file as written with another library (gdstk), flattens the top cell's references and takes the
extent of every polygon and path on every layer.  The two readings share only the file, so a
wrong unit (nm for µm), a swapped width/height product or a cell's bbox taken from the wrong
cell shows.  Tolerance 1 µm² absolute (0.000001 mm²): the database grid is 5 nm, so the two
extents agree to a grid step; a factor of 2 on 0.03 mm² is 30000 times that."""
from pathlib import Path

import pytest

from ixla.check.crosscheck import Pair, assert_agree

TOL_MM2 = 1e-6
WHY = "same file, two readers: a grid step (5 nm) on each edge, far below 1 um2"


def gdstk_area_mm2(gds: Path, top: str) -> float:
    """Area (mm²) of the bounding box of `top` in the GDS file, read by gdstk."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise KeyError(f"{gds}: no cell {top}")
    (x0, y0), (x1, y1) = cells[top].bounding_box()
    scale = lib.unit / 1e-6                        # library unit in µm
    return (x1 - x0) * (y1 - y0) * scale ** 2 * 1e-6


def _lna_pair(lna_layout) -> Pair:
    from ixla.blocks.lna import signoff as so
    s = so.layout_summary(lna_layout["gds"], lna_layout["top"], lna_layout["drc"].run_dir, lna_layout["lvs"].run_dir)
    return Pair("area", "layout", s["corners"]["layout"]["area"], gdstk_area_mm2(lna_layout["gds"], lna_layout["top"]),
                TOL_MM2, unit="mm2", why=WHY, view="layout")


def test_lna_area_by_second_reader(lna_layout):
    assert_agree([_lna_pair(lna_layout)])


def test_lna_area_planted_factor_two_is_caught(lna_layout, monkeypatch):
    from ixla.blocks.lna import signoff as so
    real = so.bbox_um
    monkeypatch.setattr(so, "bbox_um", lambda g, t: (2 * real(g, t)[0], real(g, t)[1]))
    with pytest.raises(AssertionError, match="area"):
        assert_agree([_lna_pair(lna_layout)])


def test_adc_area_by_second_reader(adc_layout):
    pairs = []
    for b in (4, 6):                                   # the cells CI builds (adc_b5: make adc-layout)
        x = adc_layout[b]
        pairs.append(Pair("area", f"adc_b{b}", x["area_mm2"], gdstk_area_mm2(x["gds"], x["top"]), TOL_MM2,
                          unit="mm2", why=WHY, view="layout"))
    assert adc_layout["results"]["corners"]["layout"]["area"] == adc_layout[6]["area_mm2"]   # the row's figure
    assert_agree(pairs)


def test_lna_area_table_by_second_reader(tmp_path):
    """One size of the lna_n<N> area table (N = 8), built as ixla.blocks.lna.area builds it,
    written to a GDS and read back by gdstk."""
    from ixla.blocks.lna import area
    from ixla.blocks.lna import layout as lna
    n = 8
    prim = area.areas([n])[str(n)]["area_mm2"]
    nn, ic, kw = lna.design_kw(n)
    cell = lna.lna_layout(nn, ic, **kw)
    gds = tmp_path / f"{cell.name}.gds"
    cell.write(str(gds))
    # the table rounds to 1e-6 mm2: half a unit more
    assert_agree([Pair("area", f"lna_n{n}", prim, gdstk_area_mm2(gds, cell.name), TOL_MM2 * 1.5, unit="mm2",
                       why=WHY + "; the table rounds to 1e-6 mm2", view="layout")])
