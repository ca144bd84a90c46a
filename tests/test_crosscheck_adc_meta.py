"""Cross-check of the converter's metastability error rate (spec row p_meta, adc_b6 schematic) by a
direct count of undecided comparisons (ixla/blocks/adc/crosscheck_meta.py), at typ and at the
row's worst corner (ss_cold).

Primary: adc_benches.p_meta_of on the comparator's recorded decision figures (comp_record: tau,
tau_in, dv_meta of comp_benches.decision_reduce), as the adc_sch table reports it.  Second: one
transient of 44 copies of the same comparator netlist per corner, each deciding a grid input
(after a +-20 mV input, as in the primary) about the threshold; the comparisons still undecided
(|lp - ln| < VDD/2) at a time t give the unresolved input window W(t).  Compared: (1) W at two
times (and at T/2 where countable) against the primary's p_meta law evaluated there, (2) the
counted tau against the primary's, (3) p_meta recomputed from the count.

Planted errors in the primary reducer p_meta_of -- p_meta x2, tau x2, tau / 2, tau of the wrong
sign: the damaged reducers of tests/faults/reducers.py, put in place by monkeypatch in this
process only -- must make the pairs fail."""
import math

import pytest

from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import comp_benches as CB
from ixla.blocks.adc import crosscheck_meta as X
from ixla.check.crosscheck import assert_agree, worst_corner
from faults import reducers as F

CORNERS = tuple(X.GRIDS)                      # typ and the row's worst corner (ss_cold)


@pytest.fixture(scope="module")
def count():
    """The count at typ and ss_cold (one deck of 44 comparisons per corner, in parallel)."""
    return X.run(list(CORNERS))


def _primary(adc_sch, co):
    """The primary's figures at corner co as the table reports them (p_meta and the tau it used):
    the session's table where CI runs that corner, else the same reduction of the comparator's
    record (adc_benches.p_meta, what `make adc-sch` reports there)."""
    if co not in adc_sch["detail"]:
        return ab.p_meta(co)
    pm = adc_sch["detail"][co]["meta"]
    assert pm["p_meta"] == adc_sch["corners"][co]["p_meta"]
    return pm


def _pairs(pms, count, figures=None):
    out = []
    for co in CORNERS:
        out += [p for p in X.pairs(pms[co], count[co], co) if figures is None or p.figure.split("@")[0] in figures]
    return out


# ---------------------------------------------------------------- the method
def test_counted_on_the_recorded_comparator():
    """The primary's figures were measured on this comparator netlist and these benches (the
    record's digest): the count runs the same netlist, comp.spice(comp.design())."""
    assert ab.C.design()["comp_record"]["digest"] == CB.record_digest()


def test_count_window_inside_grid(count):
    """At each corner the K_HI latest decisions lie inside the grid (one run of points per previous
    sign, not at its ends), the threshold found is within a few steps of the grid's stated centre,
    t1 < t2 fall inside the evaluation phase, the two-time tau matches the least-squares slope over
    every count between them within 5 %, and both previous signs hold half of each count (+-1):
    their points, each a grid of step 2h, pool to one of step h."""
    for co, c in count.items():
        g = X.GRIDS[co]
        assert c["inside"], f"{co}: the unresolved window reaches the grid's end"
        assert abs(c["threshold"] - g["centre"]) <= 3 * g["step"], (co, c["threshold"])
        assert c["t1"] < c["t2"] <= c["t_end"] and c["k_lo"] >= X.K_LO
        assert math.isclose(c["tau"], c["tau_fit"], rel_tol=0.05), (co, c["tau"], c["tau_fit"])
        for lab, (npos, nneg) in c["split"].items():
            assert abs(npos - nneg) <= 2, (co, lab, npos, nneg)


def test_worst_corner_is_counted(adc_sch):
    """The row's worst corner over the whole table (highest p_meta, from the comparator's record
    as the table reduces it; CI's corners among them) is one the count runs at."""
    allc = {co: {"p_meta": ab.p_meta(co)["p_meta"]} for co in ab.spec_corners()}
    for co in adc_sch["corners"]:
        assert allc[co]["p_meta"] == adc_sch["corners"][co]["p_meta"]
    w = worst_corner(allc, "p_meta", "max")
    assert w in CORNERS, f"worst p_meta corner {w} has no grid in crosscheck_meta.GRIDS"


# ---------------------------------------------------------------- the cross-checks
def test_tau_agrees(adc_sch, count):
    """(2) The primary's tau (the larger of the latch's growth rate and the nominal-input slope)
    against the slope of ln W(t) counted between t1 and t2, within a factor 1.35."""
    pms = {co: _primary(adc_sch, co) for co in CORNERS}
    assert_agree(_pairs(pms, count, {"p_meta.tau"}))


@pytest.mark.parametrize("co", CORNERS)
def test_window_and_p_meta_agree(adc_sch, count, co):
    """(1) The unresolved window counted at t1, t2 (and T/2 at ss_cold) against the primary's
    p_meta law there, within a factor 1.4; (3) p_meta from the count against the primary's, within
    the count's extrapolation tolerance (x34 at typ over 45 tau, x1.74 at ss_cold over 7.9 tau)."""
    pairs = [p for p in X.pairs(_primary(adc_sch, co), count[co], co) if p.figure != "p_meta.tau"]
    assert_agree(pairs)


# ---------------------------------------------------------------- planted errors
def _reconciled(monkeypatch, count):
    """Stand the record's decision figures in with those the count measures (dv_meta = counted
    window at T/2, or carried there from t2 at the counted tau; tau = tau_in = the counted tau), so
    the primary reducer p_meta_of works from figures that agree with the count: a planted error
    in it then shows against an agreeing baseline."""
    rec = ab.C.design()["comp_record"]
    dec = dict(rec["decision"])
    for co in CORNERS:
        c = count[co]
        dv = c["w_end"] if c["n_end"] >= X.K_LO else c["w2"] * math.exp(-(c["t_end"] - c["t2"]) / c["tau"])
        dec[ab.comp_key(co)] = dict(tau=c["tau"], tau_in=c["tau"], dv_meta=dv, p_meta=2 * dv / CB.lsb())
    monkeypatch.setattr(ab, "_comp_results", lambda live=False: dict(rec, decision=dec))


def _re_reduce():
    return {co: ab.p_meta(co) for co in CORNERS}


def test_primary_re_reduced_as_reported(adc_sch):
    """Re-reducing the record with p_meta_of gives the table's figures (so a planted error in
    p_meta_of is a planted error in the reported p_meta)."""
    for co in CORNERS:
        assert ab.p_meta(co)["p_meta"] == _primary(adc_sch, co)["p_meta"]


def test_reconciled_baseline_agrees(monkeypatch, count):
    """With decision figures that agree with the count, every pair agrees: the tolerances admit a
    correct primary."""
    _reconciled(monkeypatch, count)
    assert_agree(_pairs(_re_reduce(), count))


def test_planted_p_meta_x2_fails(monkeypatch, count):
    """(a) p_meta x2 in p_meta_of: the window pairs (1) move by exactly 2 and fail, on the
    record (which agrees: window within 2-12 %) as on the reconciled baseline."""
    base = _pairs(_re_reduce(), count, {"p_meta.window"})
    monkeypatch.setattr(ab, "p_meta_of", F.p_meta_doubled(ab.p_meta_of))
    bad = _pairs(_re_reduce(), count, {"p_meta.window"})
    assert all(math.isclose(b.primary, 2 * a.primary, rel_tol=1e-12) for a, b in zip(base, bad))
    with pytest.raises(AssertionError):
        assert_agree(bad)
    _reconciled(monkeypatch, count)
    with pytest.raises(AssertionError, match=r"p_meta\.window@t1 \(sch, typ\).*DISAGREE"):
        assert_agree(_pairs(_re_reduce(), count, {"p_meta.window"}))
    with pytest.raises(AssertionError, match=r"p_meta \(sch, ss_cold\).*DISAGREE"):
        assert_agree(_pairs(_re_reduce(), count, {"p_meta"}))


@pytest.mark.parametrize("plant", ["tau_x2", "tau_half", "tau_sign"])
def test_planted_tau_error_fails(monkeypatch, count, plant):
    """(b) p_meta_of working with tau x2, tau / 2 or -tau: the tau pair, which agrees on the
    record, fails at both corners (and so do the window pairs on the reconciled baseline)."""
    monkeypatch.setattr(ab, "p_meta_of", F.tau_scaled(ab.p_meta_of, F.TAU_FACTORS[plant]))
    pairs = _pairs(_re_reduce(), count, {"p_meta.tau"})
    assert len(pairs) == len(CORNERS) and not any(p.ok for p in pairs), [p.line() for p in pairs]
    with pytest.raises(AssertionError):
        assert_agree(pairs)
    _reconciled(monkeypatch, count)
    with pytest.raises(AssertionError):
        assert_agree(_pairs(_re_reduce(), count, {"p_meta.window"}))
