"""Datasheet extras of issue 4: supply current against IREF over corners, area for each N."""
import pytest

from ixla.blocks.lna import area as lna_area, iref as lna_iref
from ixla.blocks.array.layout import ArrayError


def test_supply_current_follows_iref_at_every_corner():
    from ixla.blocks.lna import benches as lb
    d = lna_iref.sweep()
    assert set(d) == set(lna_iref.iref_corners(lb.spec())) == {"typ", "slow", "fast"}
    assert set(lna_iref.WINDOW) <= set(lna_iref.SCALES)
    for cn, r in d.items():
        i, s = r["iref_a"], r["supply_current_a"]
        assert all(b > a for a, b in zip(s, s[1:])), (cn, s)          # the mirror follows IREF
        k = lna_iref.SCALES.index(1.0)
        # design point: about N*IREF = 8 mA plus divider and bias branches
        assert 7.0e-3 < s[k] < 10.0e-3, (cn, s[k])
        # half the reference: the input array's share halves (divider/bias branches stay)
        assert 0.45 < s[0] / s[k] < 0.62, (cn, s[0] / s[k])
        assert max(r["vce_max_v"]) < 1.5


def test_area_for_each_n_and_bad_n():
    a = lna_area.areas([8, 64])
    # N = 8 of the same design keeps its decoupling capacitor in row A (row B is too narrow to
    # carry it, ixla.blocks.lna.layout.NoRoomOverRowB), so it is not smaller than N = 64
    assert a["8"]["area_mm2"] > 0.005 and a["64"]["area_mm2"] > 0.005
    assert a["64"]["area_mm2"] <= 0.030                    # the area row of the chosen design
    with pytest.raises(ArrayError):
        lna_area.areas([0])
