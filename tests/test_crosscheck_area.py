"""Cross-check of the converter's layout areas and of the lna_n<N> area table (the LNA cells'
own: tests/test_crosscheck_lna_large.py): the primary figure is KLayout's bounding box of the
cell (the converter layout's write_layout, ixla.blocks.lna.area for the table); the second reads
the GDS file as written with another library (ixla.check.crosscheck.area_pairs: gdstk, the top
cell's extent over every layer).  The two readings share only the file, so a wrong unit, a
swapped width/height product or a bbox taken from the wrong cell shows.  Tolerance 1 µm²
absolute: the database grid is 5 nm, so the two extents agree to a grid step; a factor of 2 on
0.19 mm² is 190000 times that."""
import pytest

from ixla.check.crosscheck import area_pairs, assert_agree
from faults import copies


def _adc_pairs(adc_layout):
    out = []
    for b in (4, 6):                                   # the cells CI builds (adc_b5: make adc-layout)
        x = adc_layout[b]
        out += area_pairs(x["area_mm2"], x["gds"], x["top"], corner=f"adc_b{b}")
    return out


def test_adc_area_by_second_reader(adc_layout):
    assert adc_layout["results"]["corners"]["layout"]["area"] == adc_layout[6]["area_mm2"]   # the row's figure
    assert_agree(_adc_pairs(adc_layout))


def test_adc_area_planted_factor_two_is_caught(adc_layout):
    """The converter's reported area doubled (a reducer taking the bbox in the wrong unit or twice;
    tests/faults/copies.py)."""
    bad = copies.adc_area_doubled(adc_layout, (4, 6))
    with pytest.raises(AssertionError, match="area"):
        assert_agree(_adc_pairs(bad))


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
    assert_agree(area_pairs(prim, gds, cell.name, corner=f"lna_n{n}", tol=1.5e-6))   # the table rounds to 1e-6 mm2
