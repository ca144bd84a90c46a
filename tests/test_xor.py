"""The layout XOR (ixla.signoff.xor) that proves a refactor moved no geometry: empty on a cell
against itself rebuilt, non-empty on a planted one-shape change and on a moved label."""
import klayout.db as db

from ixla.blocks.array.views import write_array
from ixla.signoff.xor import xor

from faults import array as fa


def test_xor_empty_and_catches_changes(tmp_path):
    a = write_array(4, tmp_path / "a", views=("gds",)) / "hbt_array_n4.gds"
    b = write_array(4, tmp_path / "b", views=("gds",)) / "hbt_array_n4.gds"
    assert xor(a, b, "hbt_array_n4")["diff"] == {}
    f = fa.spacing_cut(a, "hbt_array_n4", tmp_path / "f" / "hbt_array_n4.gds")["gds"]
    assert xor(a, f, "hbt_array_n4")["diff"] == {(8 + 2, 0): 1}      # Metal2 drawing (10/0): the stub
    ly = db.Layout()
    ly.read(str(b))
    top = ly.cell("hbt_array_n4")
    for s in top.each_shape(ly.find_layer(10, 25)) if ly.find_layer(10, 25) is not None else []:
        if s.is_text():
            s.text = s.text.moved(db.Vector(100, 0))
            break
    ly.write(str(b))
    assert xor(a, b, "hbt_array_n4")["diff"]
