"""Cross-checks of the flash converter's dynamic figures (adc_b6, schematic slice array, short form):
ENOB and SFDR (low frequency and near Nyquist), power (analog, digital, total), FoM, input
capacitance, latency and linearity yield, each measured a second way on the same netlist
(ixla/blocks/adc/crosscheck_dynamic.py says how) against the primary (adc_benches.characterize),
at typ and at the rows' worst corner among those CI holds.

The primary figures come from the primary's own reducers at test time: the session's primary
(fixture adc_sch) is re-reduced from its stored decks (no deck is simulated twice).  Planted
errors in those reducers (SFDR with its sign flipped, the smallest spur taken for the largest,
the analog power doubled, the input capacitance doubled, the latency one edge late: the damaged
reducers of tests/faults/reducers.py, put in place by monkeypatch in this process only) must
make the pairs fail.
"""
import math

import numpy as np
import pytest

import ci_scope
from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import crosscheck_dynamic as X
from ixla.check.crosscheck import assert_agree
from faults import reducers as F

CORNERS = ci_scope.ADC_CORNERS


@pytest.fixture(scope="module")
def prim(adc_sch):
    """The session's primary, re-reduced by its reducers from its stored decks."""
    return X.primary(corners=CORNERS, jitter=ci_scope.ADC_JITTER)


@pytest.fixture(scope="module")
def second(prim):
    """The second benches: tran_adc_cin_power at typ and the power row's worst corner, ac_adc_cin
    and the code step of tran_adc_digital at typ (4 decks in parallel)."""
    cc = X.check_corners(prim["doc"], CORNERS)
    return X.second_runs(prim["doc"], cc["power"], cc["latency"], resume=False)


def _of(pairs, *figures):
    out = [p for p in pairs if p.figure in figures]
    assert out, f"no cross-check of {figures}"
    return out


def _rereduced(corners=CORNERS):
    return X.primary(corners=corners, jitter=ci_scope.ADC_JITTER)


# ---------------------------------------------------------------- the second methods, on known data
def test_sine_fit_and_harmonics_on_a_known_record():
    """A coherent record of known content (31 cycles in 64 samples, a 3rd harmonic at -40 dBc, a
    component on fs/2, white noise of known power) gives back its SINAD and SFDR by the fit, and
    the FFT reducer agrees: the second method's bookkeeping (folding, fs/2) is the primary's."""
    n, m = 64, 31
    i = np.arange(n)
    rng = np.random.default_rng(5)
    A = 30.0
    w = 2 * np.pi * m / n
    noise = rng.normal(0, 0.05, n)
    x = (A * np.sin(w * i + 0.3) + A * 10 ** (-40 / 20) * np.sin(3 * w * i + 1.0) + 0.02 * np.cos(np.pi * i)
         + noise + 0.4)
    s = X.sine_second(x + 31.5, 6, n, m)
    fft = ab.spectrum_metrics(x + 31.5, 6, m)
    assert s["worst_harmonic"] == 3
    assert abs(s["sfdr_dbc"] - 40.0) < 0.3 and abs(s["sfdr_dbc"] - fft["sfdr_dbc"]) < 0.1
    assert abs(s["enob_bit"] - fft["enob_bit"]) < 0.05


def test_step_latency_and_edge_power_readers():
    """The step reader counts edges from the measured clock: a synthetic record with D following
    the code list two edges late gives latency 2 at both steps; the edge-to-edge power of a
    current of known charge per period gives that charge x vdd x fs."""
    T = 1 / ab.conditions()["fs"]
    vdd = 1.2
    codes = X.STEP_CODES
    t = np.linspace(0, (len(codes) + 0.5) * T, 20001)
    clk = np.where(((t - T / 2) % T) < T / 2, vdd, 0.0) * (t >= T / 2)
    shown = [0, 0] + list(codes[:-2])                       # D before edge e shows code e - 2
    idx = np.clip(np.floor(t / T + 0.5).astype(int), 0, len(codes) - 1)   # value set after edge e - 1
    d = {"time": t, "v(clk)": clk, "idd": 1e-3 + 0 * t}
    for j in range(6):
        d[f"v(d{j})"] = np.array([(shown[k] >> j) & 1 for k in idx]) * vdd

    class S:
        deck = "synthetic"

        def data(self, name):
            return d
    r = X.step_latency(S(), 6, codes, vdd)
    assert r["latency"] == 2 and r["per_step"] == [2, 2]
    p = X.digital_edge_power(S(), vdd)
    assert abs(p["p_digital_w"] - 1e-3 * vdd) < 1e-3 * vdd * 1e-3


def test_yield_second_draw_statistics():
    """The independent yield model: ideal thresholds with a small residual pass (~100 %); a
    residual of 0.5 LSB fails nearly always; the standard error is the binomial one."""
    q = ab.lsb(6)
    th = [ab.ideal_threshold(6, k) for k in range(1, 64)]
    assert X.yield_second(th, 0.0, 0.02 * q, q / 8, [0] * 63, 2000)["yield_pct"] == 100.0
    assert X.yield_second(th, 0.0, 0.5 * q, q / 8, [0] * 63, 2000)["yield_pct"] < 5.0
    y = X.yield_second(th, 0.0, 0.12 * q, q / 8, [0] * 63, 4000)
    p = y["yield_pct"] / 100
    assert math.isclose(y["se_diff_pct"], 100 * math.sqrt(2 * p * (1 - p) / 4000), rel_tol=1e-9)


# ---------------------------------------------------------------- the cross-checks
def test_primary_rereduced_is_the_session_primary(adc_sch, prim):
    """The re-reduction from the stored decks gives the session's figures (same decks, same
    reducers): the pairs below hold the reported figures."""
    for co in CORNERS:
        for k, v in adc_sch["corners"][co].items():
            w = prim["doc"]["corners"][co][k]
            same = v == w or (isinstance(v, float) and math.isnan(v) and math.isnan(w))
            assert same, (co, k, v, w)


def test_enob_and_sfdr_by_sine_fit(prim):
    """ENOB (four-parameter fit) and SFDR (harmonic fit) on the codes the FFT reduced: the low
    frequency at typ, near Nyquist at typ and the worst corner (ENOB and SFDR rows)."""
    pairs = _of(X.pairs(prim, None, CORNERS), "enob_low_bit", "enob_nyq_bit", "sfdr_dbc", "sfdr_nyq_dbc")
    assert {p.corner for p in pairs if p.figure == "enob_nyq_bit"} >= {"typ"}
    assert len({p.corner for p in pairs if p.figure == "enob_nyq_bit"}) == 2      # typ and the worst
    assert_agree(pairs)


def test_power_by_second_bench_and_edge_energy(prim, second):
    """Analog power by tran_adc_cin_power (mid scale) against tran_adc_static's power phase,
    digital power edge to edge against the window average, their sum, at typ and the worst
    power corner."""
    pairs = _of(X.pairs(prim, second, CORNERS), "p_analog_w", "p_digital_w", "power_w")
    assert len({p.corner for p in pairs if p.figure == "power_w"}) == 2
    assert_agree(pairs)


def test_fom_cin_latency_yield(prim, second):
    """FoM from the second power and ENOB; Cin by AC admittance; latency by a code step; the
    linearity yield by an independent Monte Carlo of the model (seed 12)."""
    pairs = _of(X.pairs(prim, second, CORNERS), "fom_j", "cin_f", "latency_cycles", "lin_yield_pct")
    assert {p.figure for p in pairs} == {"fom_j", "cin_f", "latency_cycles", "lin_yield_pct"}
    assert_agree(pairs)


# ---------------------------------------------------------------- planted errors in the primary's reducers
def test_planted_sfdr_sign_flip_is_caught(prim, monkeypatch):
    """SFDR in dBc with its sign flipped (spur over signal) in the FFT reducer."""
    monkeypatch.setattr(ab, "spectrum_metrics", F.sfdr_sign_flipped(ab.spectrum_metrics))
    bad = _rereduced()
    with pytest.raises(AssertionError):
        assert_agree(_of(X.pairs(bad, None, CORNERS), "sfdr_dbc"))
    with pytest.raises(AssertionError):
        assert_agree(_of(X.pairs(bad, None, CORNERS), "sfdr_nyq_dbc"))


def test_planted_sfdr_min_for_max_is_caught(prim, monkeypatch):
    """SFDR against the smallest spur instead of the largest (min for max) in the FFT reducer."""
    monkeypatch.setattr(ab, "spectrum_metrics", F.sfdr_smallest_spur(ab.spectrum_metrics))
    with pytest.raises(AssertionError):
        assert_agree(_of(X.pairs(_rereduced(), None, CORNERS), "sfdr_dbc"))


def test_planted_power_factor_two_is_caught(prim, second, monkeypatch):
    """The analog power doubled in the static bench's reducer (power_w = analog + digital)."""
    monkeypatch.setattr(ab, "static_reduce", F.analog_power_doubled(ab.static_reduce))
    bad = X.pairs(_rereduced(), second, CORNERS)
    with pytest.raises(AssertionError):
        assert_agree(_of(bad, "power_w"))
    with pytest.raises(AssertionError):
        assert_agree(_of(bad, "fom_j"))


def test_planted_cin_factor_two_is_caught(prim, second, monkeypatch):
    """The input capacitance doubled in tran_adc_cin's reducer."""
    monkeypatch.setattr(ab, "cin_reduce", F.cin_doubled(ab.cin_reduce))
    with pytest.raises(AssertionError):
        assert_agree(_of(X.pairs(_rereduced(("typ",)), second, ("typ",)), "cin_f"))


def test_planted_latency_one_edge_late_is_caught(prim, second, monkeypatch):
    """The latency one edge late (the sampling edge taken one edge early) in latency_of."""
    monkeypatch.setattr(ab, "latency_of", F.latency_one_edge_late(ab.latency_of))
    with pytest.raises(AssertionError):
        assert_agree(_of(X.pairs(_rereduced(("typ",)), second, ("typ",)), "latency_cycles"))
