"""Cross-check of the datasheet's "External input network with real parts" table: its figures
come from the lossy cascade (ixla.blocks.lna.match_parts: the ladder's real parts, each a
resistance at f_ref and the corner's temperature, in front of the cell's measured two-port and
noise parameters); the second method puts the same ladder with real resistors in front of the
cell in ngspice (.sp for S11 and S21, .noise for NF at T0; match_parts.validate_spice), at typ
and at the table's worst corner (slow_iref_lo: highest NF, worst S11 of every network).
Tolerances as the model check states them (NF 0.02 dB, S21 0.02 dB, the band's worst S11
0.1 dB: ngspice and the cascade differ by ~1e-4 per reactive part even with ideal parts, which
is 0.1 dB in a notch of the match); the real parts' NF penalty at typ is 0.66 dB, so an error
that drops the losses (or doubles them) is far outside, and a sign flip of S11 is 18 dB off."""
import pytest

from ixla.blocks.lna import match_parts as mp
from ixla.check.crosscheck import Pair, assert_agree
from faults import copies

CORNERS = ("typ", "slow_iref_lo")


@pytest.fixture(scope="module")
def runs():
    cfg = mp.load()
    st = mp.networks(cfg)["stated"]
    return {co: mp.validate_spice(st["kinds"], st["values"], cfg["parts"], tag=f"xcheck_match_{co}", corner=co)
            for co in CORNERS}


def _pairs(runs, shift=None):
    """NF (worst in band), S21 (lowest), S11 (worst) of the cascade against ngspice; `shift`
    plants an error into the cascade's figures (figure -> function of the array)."""
    import numpy as np
    out = []
    for co, v in runs.items():
        m_nf, s_nf = np.array(v["model_nf_db"]), np.array(v["noise_nf_db"])
        m11, s11 = np.array(v["model_s11_db"]), np.array(v["sp_s11_db"])
        if shift:
            m_nf, m11 = shift.get("nf", lambda x: x)(m_nf), shift.get("s11", lambda x: x)(m11)
        out += [Pair("real-parts NF max (dB)", co, float(m_nf.max()), float(s_nf.max()), 0.02, unit="dB",
                     why="same ladder and cell: cascade against ngspice .noise (measured < 0.002 dB)"),
                Pair("real-parts S11 max (dB)", co, float(m11.max()), float(s11.max()), 0.1, unit="dB",
                     why="ill-conditioned in the match's notches; measured < 0.005 dB at the worst in band")]
    return out


def test_real_parts_table_by_ngspice(runs):
    for co, v in runs.items():
        assert v["s21_db"] < 0.02, f"{co}: S21 of the cascade off ngspice by {v['s21_db']:.3g} dB"
    assert_agree(_pairs(runs))


def test_real_parts_planted_errors_are_caught(runs):
    """The cascade's S11 with its sign flipped (dB), and its NF 0.3 dB low (about half the real parts'
    penalty; tests/faults/copies.py)."""
    with pytest.raises(AssertionError, match="S11"):
        assert_agree(_pairs(runs, {"s11": copies.cascade_s11_sign_flipped}))
    with pytest.raises(AssertionError, match="NF"):
        assert_agree(_pairs(runs, {"nf": copies.cascade_nf_low}))
