"""Cross-check of the flash converter's static figures (adc_b6, schematic slice array, short form):
DNL, INL (endpoint fit), missing codes, resolution and the sample rate, measured a second way and
held against the primary's code-transition search (adc_benches.static_reduce / linearity) at typ
and at the rows' worst corner among those CI holds (ff_hot for all four rows at present).

Two second methods (ixla/blocks/adc/crosscheck_static.py):
  ramp     a slow-ramp code histogram at transistor level on the same slice array with the
           primary's trim codes: 16 hits per LSB, every sample decided by all 63 comparators
           (simulated near each slice's threshold in two passes with the converter's kickback
           pattern, the sign rule elsewhere, checked at each window's outer samples), encoded by
           the converter's encoder logic and reduced from the code counts;
  reducer  the same histogram reducer on an ideal-comparator ramp through the primary's stored
           levels (no simulation): the reducers compared alone, to 1/64 LSB.
A corner whose primary static figures are not measured (a transition undecided: the search
ended at its bracket's edge; ff_hot at present, 7 transitions) is the rows' worst corner
(crosscheck.worst_corner) and every pair there fails (primary missing).  That failure, and where
the methods disagree for a reason the module docstring states (the end slices' levels under the
converter's kickback pattern; swapped levels that the encoder's bubble correction absorbs), stands
in spec/unmet.yaml (unbuilt: KNOWN below): the test asserts the pairs disagree while the entry
stands and agree once it is gone, so a fix of either side shows and the list is printed by every
CI run.
Planted errors in the primary's reducer (min |DNL| for max, INL x2, the missing-code test's sign
flipped: the damaged reducers of tests/faults/reducers.py, put in place by monkeypatch in this
process only) must make the pairs fail where the primary's figure is measured (at a corner where
it is not, the pair fails with or without them)."""
import math

import numpy as np
import pytest

import ci_scope
from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import crosscheck_static as X
from ixla.check.crosscheck import assert_agree, worst_corner
from faults import reducers as F

ROWS = {"dnl_max_lsb": "max", "inl_max_lsb": "max", "missing_codes": "max", "fs_msps": "min"}
KNOWN = "adc_b6 static figures at ff_hot by the converter's decision pattern"     # spec/unmet.yaml unbuilt item


def _hold(pairs):
    """The pairs disagree while spec/unmet.yaml lists KNOWN, and agree once it is gone; a pair
    whose primary was not measured (nan) disagrees either way."""
    from ixla.check import unmet
    assert all(not p.ok for p in pairs if not math.isfinite(p.primary))
    if KNOWN in {e["item"] for e in unmet.load_unbuilt()}:
        with pytest.raises(AssertionError, match="DISAGREE"):
            assert_agree(pairs)
    else:
        assert_agree(pairs)


def _worst(doc) -> dict:
    """Figure -> its row's worst corner among CI's (resolution: reported at typ only; a corner
    where the figure is not measured is the worst)."""
    return {k: worst_corner(doc["corners"], k, kind, ci_scope.ADC_CORNERS) for k, kind in ROWS.items()}


def _corners(doc) -> list:
    return list(dict.fromkeys(["typ", *_worst(doc).values()]))


@pytest.fixture(scope="module")
def ramp(adc_sch):
    """The transistor-level ramp histogram at typ and every row's worst corner (in parallel; a
    corner whose self-check stops it holds {'error': ...})."""
    return X.measure(adc_sch, _corners(adc_sch), form="short", strict=False)


@pytest.fixture(scope="module")
def again(adc_sch):
    """The primary's static figures re-reduced from its stored runs (no simulation)."""
    return X.primary_static(_corners(adc_sch))


def _reducer(doc):
    """The second reducer's figures at typ and the worst corners, from the doc's levels; a corner
    with an undecided level (None) has no levels to reduce: {"error": ...}, its pairs fail."""
    out = {}
    for co in _corners(doc):
        th = doc["detail"][co]["thresholds"]
        und = [k + 1 for k, x in enumerate(th) if x is None]
        out[co] = {"error": f"level(s) {und} undecided"} if und else X.reducer_figures(th)
    return out


def _not_measured(doc, co, k) -> bool:
    """Whether the primary did not measure figure k at corner co; if so its detail says why (an
    undecided transition)."""
    if doc["corners"][co][k] is not None:
        return False
    assert "undecided" in doc["detail"][co]["not_measured"][k], (co, k)
    return True


def _second_ran(second: dict, doc, co, k) -> None:
    """The second method ran at co, or, where the primary did not measure k there, stopped for
    that reason (no level to place its window on)."""
    if _not_measured(doc, co, k):
        assert "undecided" in second[co].get("error", ""), (co, second[co].get("error"))
    else:
        assert "error" not in second[co], (co, second[co]["error"])


# ---------------------------------------------------------------- the reducer, on known transfers
def _dec(th, v):
    return (np.asarray(v)[:, None] > np.asarray(th)[None, :]).astype(int)


def test_histogram_reducer_on_known_transfers():
    """Code counts of exactly known transfers (sign rule on given levels, no simulation): uniform
    levels give DNL = INL = 0 and 64 codes; one code 1.5 LSB wide and its neighbour 0.5 (DNL +0.5,
    -0.5) are found at their place; two levels out of order (th_k+1 < th_k) give, through the
    encoder's majority vote, a code as wide as the swap (DNL >= -1), not a missing code; a level
    moved onto the next leaves that code without hits: missing, 63 codes, no sample rate."""
    q = 0.01
    th = np.arange(1, 64) * q
    v = X.ramp_plan(6, th, hits=16)["v"]
    r = X.histogram_figures(X.histogram(_dec(th, v), 6), 500e6)
    assert r["dnl_max_lsb"] < 1e-9 and r["inl_max_lsb"] < 1e-9 and r["missing_codes"] == 0
    assert r["resolution_bit"] == 6.0 and r["fs_msps"] == 500.0 and r["min_hits"] == 16
    t2 = th.copy()
    t2[20] += 0.5 * q
    r = X.histogram_figures(X.histogram(_dec(t2, v), 6), 500e6)
    assert math.isclose(r["dnl"][19], 0.5, abs_tol=1e-9) and math.isclose(r["dnl"][20], -0.5, abs_tol=1e-9)
    assert math.isclose(r["inl"][20], 0.5, abs_tol=1e-9) and r["missing_codes"] == 0
    t3 = th.copy()
    t3[30], t3[31] = th[30] + 0.625 * q, th[30] + 0.375 * q     # th_32 0.25 LSB below th_31
    assert ab.linearity(t3)["missing_codes"] == 1                 # the slice-order widths: -0.25
    r = X.histogram_figures(X.histogram(_dec(t3, v), 6), 500e6)
    assert r["missing_codes"] == 0 and min(r["dnl"]) >= -1
    assert np.allclose(r["dnl"][29:32], [0.375, -0.75, 0.375], atol=1e-9)
    t4 = th.copy()
    t4[40] = th[41]
    r = X.histogram_figures(X.histogram(_dec(t4, v), 6), 500e6)
    assert r["missing_codes"] == 1 and r["counts"][41] == 0 and r["fs_msps"] == 0.0
    assert math.isclose(r["resolution_bit"], math.log2(63))


class _Fake:
    """A run's ramp.txt from a decision table (slices x steps), every line ended as ngspice writes it."""
    def __init__(self, tab):
        self.tab = tab

    def text(self, _):
        cols = " ".join(f"d{s}" for s in range(self.tab.shape[1]))
        return f"Index {cols}\n" + "".join(f"{k} " + " ".join(str(x) for x in r) + "\n" for k, r in enumerate(self.tab))


def _ideal_table(plan, th):
    v = plan["v"]
    return np.array([[int(v[plan["inp"][s, k]] > th[k]) for s in range(plan["nsteps"])] for k in range(len(th))])


def test_two_passes_and_the_window_check():
    """The passes on an ideal comparator array (decisions = sign rule, no simulation): coarse,
    then fine only inside the interval where the coarse decision changes, give back exactly the
    sign rule's decisions on every sample; the packing gives each slice of a group one pair per
    step while the other group's slices sit at the nearest active slice's sample (those below it
    decide 1, those above 0).  A slice whose lowest coarse sample decided 1 (its level below the
    window) or whose highest decided 0 stops the histogram, naming the slice."""
    th = np.arange(1, 64) * 0.01 + 0.0013
    p = X.ramp_plan(6, th)
    assert p["nsteps"] == 12 and p["act"].sum() == 63 * 6 and math.isclose(p["half_lsb"], 1.40625)
    v = p["v"]
    for s in range(p["nsteps"]):               # an idle slice takes the nearest active slice's sample
        a = np.flatnonzero(p["act"][s])
        idle = np.flatnonzero(~p["act"][s])
        edge = a.min() if idle.max() < a.min() else a.max()
        assert np.all(p["inp"][s, idle] == p["inp"][s, edge])
        far = idle[np.abs(idle - edge) > 2]                  # so they decide as the converter would:
        assert np.all((v[p["inp"][s, far]] > th[far]) == (far < edge))   # 1 below the group, 0 above
    good = _ideal_table(p, th)
    cdec = X.coarse_decisions(_Fake(good), p)
    assert np.all(cdec == [0, 0, 0, 1, 1, 1])
    f = X.fine_plan(p, cdec)
    assert f["nsteps"] == 16 and all(len(x) == 8 for x in f["pairs"])
    dec = X.ramp_decisions(p, cdec, f, _Fake(_ideal_table(f, th)))
    assert np.array_equal(dec, _dec(th, v))
    for k, s, val in ((6, 0, 1), (40, 11, 0)):
        bad = good.copy()
        bad[k, s] = val
        with pytest.raises(RuntimeError, match=rf"too narrow at slice\(s\) \[{k + 1}\]"):
            X.coarse_decisions(_Fake(bad), p)


def test_pairs_fail_where_a_side_is_missing():
    """A second method that stopped (no window on an undecided level) gives a failing pair for
    every figure, its reason kept; a primary figure not measured (None) fails against a measured
    second; both measured and equal agree."""
    prim = {"dnl_max_lsb": 0.3, "inl_max_lsb": None, "missing_codes": 0, "fs_msps": 500.0}
    stopped = X.pairs(None, {"error": "level(s) [5] are undecided"}, "ff_hot", primary=prim)
    assert [p.figure for p in stopped] == list(prim) and not any(p.ok for p in stopped)
    assert all("level(s) [5] are undecided" in p.extra["error"] for p in stopped)
    sec = {"dnl_max_lsb": 0.3, "inl_max_lsb": 0.2, "missing_codes": 0, "fs_msps": 500.0}
    got = {p.figure: p.ok for p in X.pairs(None, sec, "ff_hot", primary=prim)}
    assert got == {"dnl_max_lsb": True, "inl_max_lsb": False, "missing_codes": True, "fs_msps": True}


# ---------------------------------------------------------------- the cross-checks
def test_reduction_is_the_reported_figure(adc_sch, again):
    """The primary re-reduced from its stored runs gives the figures characterize() reported (so
    a planted reducer error below is the reported figure's)."""
    for co in again:
        for k in ROWS:
            assert again[co][k] == adc_sch["corners"][co][k], (co, k)


def test_ramp_histogram_agrees_at_typ(adc_sch, ramp, again):
    """DNL, INL, missing codes, sample rate, resolution at typ: primary vs the transistor-level
    ramp histogram (>= 8 hits per code)."""
    r = ramp["typ"]
    assert "error" not in r, r.get("error")
    assert r["hits_per_code"] >= 8 and r["min_hits"] >= 8
    assert_agree(X.pairs(adc_sch, r, "typ"))
    assert_agree(X.pairs(adc_sch, r, "typ", primary=again["typ"]))


def test_ramp_histogram_dnl_codes_rate_at_the_worst_corner(adc_sch, ramp):
    """DNL, missing codes and sample rate at their rows' worst CI corner: primary vs the
    transistor-level ramp histogram.  At ff_hot the primary's are not measured (KNOWN): 7
    transitions undecided at the search's bracket edge (5, 11, 52 low; 10, 53, 55, 58 high), the
    ramp histogram places no window on them and stops, and every pair fails."""
    pairs = []
    for k in ("dnl_max_lsb", "missing_codes", "fs_msps"):
        co = _worst(adc_sch)[k]
        _second_ran(ramp, adc_sch, co, k)
        pairs += X.pairs(adc_sch, ramp[co], co, figures=[k])
        if _not_measured(adc_sch, co, k):
            assert not pairs[-1].ok, pairs[-1].line()
    _hold(pairs)


def test_ramp_histogram_inl_at_the_worst_corner(adc_sch, ramp):
    """INL at its row's worst CI corner: primary vs the transistor-level ramp histogram.  At ff_hot
    the primary's INL is not measured (KNOWN: 7 transitions undecided), the ramp histogram stops
    there, and the pair fails.  Before, from levels since found undecided, they disagreed too:
    INL 1.21 (primary) vs 1.79 (ramp): decided with the converter's kickback pattern the end
    slices' levels move (slice 1 +0.63, slice 63 -1.06 LSB) and tilt the endpoint line; the
    primary's search decides every comparator near its own threshold at once, a pattern the
    converter never has (crosscheck_static docstring)."""
    co = _worst(adc_sch)["inl_max_lsb"]
    _second_ran(ramp, adc_sch, co, "inl_max_lsb")
    pairs = X.pairs(adc_sch, ramp[co], co, figures=["inl_max_lsb"])
    if _not_measured(adc_sch, co, "inl_max_lsb"):
        assert not pairs[0].ok, pairs[0].line()
    _hold(pairs)


def test_second_reducer_agrees(adc_sch):
    """The reducers alone: every figure at typ, primary vs the code density of an
    ideal-comparator ramp through the primary's levels."""
    red = _reducer(adc_sch)
    assert_agree(X.pairs(adc_sch, red["typ"], "typ", method="reducer"),
                 expect=[(k, "typ") for k in (*ROWS, "resolution_bit")])


def test_second_reducer_at_the_worst_corner(adc_sch):
    """DNL, INL, missing codes and sample rate at their worst CI corner by the second reducer.  At
    ff_hot the primary's are not measured (KNOWN: 7 transitions undecided at the search's bracket
    edge): it has no levels to reduce there, and every pair fails.  Before, from those levels (at
    the bracket's edges), DNL, missing codes and the sample rate disagreed too: two level pairs
    out of order (by 0.18 and 0.48 LSB): linearity() counts the swaps as missing codes (DNL -1.48)
    and the sample rate 0; through the encoder's majority vote the converter has every code (DNL
    1.33, fs 500) -- the transistor-level ramp still found codes 10 and 53 missing."""
    red = _reducer(adc_sch)
    pairs = []
    for k in ROWS:
        co = _worst(adc_sch)[k]
        _second_ran(red, adc_sch, co, k)
        pairs += X.pairs(adc_sch, red[co], co, figures=[k], method="reducer")
        if _not_measured(adc_sch, co, k):
            assert not pairs[-1].ok, pairs[-1].line()
    _hold(pairs)


# ---------------------------------------------------------------- planted errors
def _measured_planted(doc, planted, k) -> list:
    """typ and k's worst corner where the planted primary measured k (at a corner where it did
    not, the figure is None with or without the plant: there is nothing of it to catch)."""
    cs = [co for co in _corners(doc) if co in ("typ", _worst(doc)[k])]
    for co in cs:
        assert (planted[co][k] is None) == (doc["corners"][co][k] is None), (co, k)
    out = [co for co in cs if planted[co][k] is not None]
    assert "typ" in out
    return out


def _stepped_transfer():
    """Levels 0.01 V apart with one code 1.5 LSB wide and the next 0.5 (DNL +0.5 / -0.5)."""
    th = np.arange(1, 64) * 0.01
    th[20] += 0.005
    return th


def test_planted_min_for_max_dnl_is_caught(adc_sch, ramp, monkeypatch):
    """The primary's reducer reports min |DNL| for max |DNL|: re-reduced from the stored runs, the
    second reducer's DNL pair fails at typ and at the worst corner where that measures DNL; the
    ramp histogram's at the worst corner where that measures DNL (at typ min |DNL| lies within
    the ramp's 0.25 LSB of the ramp's DNL: not resolved there, the second reducer holds it).
    Where the worst corner's DNL is not measured (ff_hot, KNOWN) the ramp's tolerance is shown to
    resolve the plant on a known transfer instead: levels with DNL +-0.5, decided by the sign
    rule and reduced by the ramp's histogram reducer, against the planted linearity of the same
    levels (0.5 off; the true reducer agrees)."""
    th = _stepped_transfer()
    hist = X.histogram_figures(X.histogram(_dec(th, X.ramp_plan(6, th, hits=16)["v"]), 6), 500e6)
    assert_agree(X.pairs(None, hist, "known", figures=["dnl_max_lsb"], primary=ab.linearity(th)))
    monkeypatch.setattr(ab, "linearity", F.dnl_min_for_max(ab.linearity))
    with pytest.raises(AssertionError, match=r"dnl_max_lsb \(sch, known\)"):
        assert_agree(X.pairs(None, hist, "known", figures=["dnl_max_lsb"], primary=ab.linearity(th)))
    p = X.primary_static(_corners(adc_sch))
    at = _measured_planted(adc_sch, p, "dnl_max_lsb")
    co = _worst(adc_sch)["dnl_max_lsb"]
    if co in at:
        _second_ran(ramp, adc_sch, co, "dnl_max_lsb")
        with pytest.raises(AssertionError, match=rf"dnl_max_lsb \(sch, {co}\)"):
            assert_agree(X.pairs(adc_sch, ramp[co], co, figures=["dnl_max_lsb"], primary=p[co]))
    red = _reducer(adc_sch)
    for co in at:
        with pytest.raises(AssertionError, match=rf"dnl_max_lsb \(sch, {co}\)"):
            assert_agree(X.pairs(adc_sch, red[co], co, figures=["dnl_max_lsb"], primary=p[co], method="reducer"))


def test_planted_inl_factor_two_is_caught(adc_sch, ramp, monkeypatch):
    """The primary's reducer doubles INL: the ramp histogram's INL pair fails at typ, the second
    reducer's at typ and at the worst corner where that measures INL (ff_hot does not: KNOWN)."""
    monkeypatch.setattr(ab, "linearity", F.inl_doubled(ab.linearity))
    p = X.primary_static(_corners(adc_sch))
    _second_ran(ramp, adc_sch, "typ", "inl_max_lsb")
    with pytest.raises(AssertionError, match=r"inl_max_lsb \(sch, typ\)"):
        assert_agree(X.pairs(adc_sch, ramp["typ"], "typ", figures=["inl_max_lsb"], primary=p["typ"]))
    red = _reducer(adc_sch)
    for co in _measured_planted(adc_sch, p, "inl_max_lsb"):
        with pytest.raises(AssertionError, match=rf"inl_max_lsb \(sch, {co}\)"):
            assert_agree(X.pairs(adc_sch, red[co], co, figures=["inl_max_lsb"], primary=p[co], method="reducer"))


def test_planted_sign_flip_in_missing_codes_is_caught(adc_sch, ramp, monkeypatch):
    """The missing-code test's sign flipped (widths >= 0 counted instead of <= 0): the missing-code
    and sample-rate pairs of the ramp histogram fail at typ."""
    monkeypatch.setattr(ab, "linearity", F.missing_codes_sign_flipped(ab.linearity))
    p = X.primary_static(_corners(adc_sch))
    _second_ran(ramp, adc_sch, "typ", "missing_codes")
    with pytest.raises(AssertionError, match=r"missing_codes \(sch, typ\).*\n.*fs_msps \(sch, typ\)"):
        assert_agree(X.pairs(adc_sch, ramp["typ"], "typ", figures=["missing_codes", "fs_msps"], primary=p["typ"]))
