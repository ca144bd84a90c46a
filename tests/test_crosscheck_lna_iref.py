"""Cross-check of the datasheet's table "Supply current against the reference current": the
primary (lna_n64 and each generated chip) is the operating-point sweep (ixla.blocks.lna.iref.sweep: op_lna.cir at IREF scaled
0.5 .. 1.5 at typ, slow, fast); the second is the settled power-up transient
(crosscheck_linear.iref_second, tran_lna_bias.cir) at the table's ends (0.5 and 1.5 x IREF) at
typ and at the corner with the highest current (the column the 10 mA row is about).  Tolerance
0.5 % relative, as the supply-current row's cross-check (the same circuit solved by two analyses
agrees to 1e-4): a factor of 2 is 100 %, and a column or row swapped (IREF 62.5 for 187.5 µA: a
factor of ~2.6; slow for fast) is far outside it."""
import pytest

from ixla.blocks.lna import crosscheck_linear as X
from ixla.blocks.lna import iref
from ixla.check.crosscheck import Pair, assert_agree
from faults import copies

TOL = 0.005
WHY = "same circuit, .op against a settled transient's mean (measured < 1e-4)"


BLOCKS = ("lna", "lna_wb", "lna_gnss", "lna_2g4")         # lna_n64 and the generated chips' tables


@pytest.fixture(scope="module", params=BLOCKS)
def chip(request):
    from ixla.blocks.lna import chip as chip_mod
    return chip_mod.load(request.param)


@pytest.fixture(scope="module")
def sweep(chip):
    return iref.sweep(chip=chip)


def _pairs(sw, second):
    out = []
    for (cn, i), v in second.items():
        k = min(range(len(sw[cn]["iref_a"])), key=lambda j: abs(sw[cn]["iref_a"][j] - i))
        out.append(Pair("iref_table_supply_current_a", f"{cn} IREF {i * 1e6:.4g} uA", sw[cn]["supply_current_a"][k],
                        v, TOL, "rel", "A", WHY))
    return out


@pytest.fixture(scope="module")
def second(sweep, chip):
    hi = max(sweep, key=lambda cn: max(sweep[cn]["supply_current_a"]))
    pts = [(cn, sweep[cn]["iref_a"][j]) for cn in dict.fromkeys(("typ", hi)) for j in (0, -1)]
    return X.iref_second(pts, chip=chip, tag=f"{chip.block}_sch_iref_xlin")


def test_iref_table_by_transient(sweep, second):
    assert "fast" in {cn for cn, _ in second}                   # the hungriest column is held
    assert_agree(_pairs(sweep, second))


def test_iref_table_planted_swapped_ends_is_caught(sweep, second):
    """The table's ends swapped (the sweep's list reversed: 187.5 µA reported for 62.5 µA;
    tests/faults/copies.py)."""
    bad = copies.iref_ends_swapped(sweep)
    with pytest.raises(AssertionError, match="DISAGREE"):
        assert_agree(_pairs(bad, second))
