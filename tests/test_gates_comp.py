"""The flash-ADC comparator's reducers and its long form's summary, on small committed inputs (seconds,
no simulation): every reducer of ixla/blocks/adc/comp_benches.py gives the known answer of a
synthetic waveform built here, the decision reducer gives the recorded figures (converter.yaml's
comp_record at mos_tt/27/1.2) on a cut of the typical decision deck's output, and a missing,
truncated or garbled input is one line naming its file or a figure reported as not measured and
judged a failure -- never a number.  Also the window check of the metastability count
(crosscheck_meta.count_reduce) at both ends of its grid.

The recorded comparator figures are guarded by a digest of the netlist, benches and conditions
(comp_benches.record_digest), not of the reducers: these tests are what holds the reducers.
The README beside the committed outputs (tests/cases/gates_comp/) says how they were made."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ixla import ROOT
from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import comp_benches as cb
from ixla.blocks.adc import crosscheck_meta as X
from ixla.sim.ngspice import Sim, SimError
from gate_helpers import one_line

CASES = ROOT / "tests" / "cases" / "gates_comp"
COND = cb.conditions()
T, TR = 1 / COND["fs"], COND["tr"]
VDD = cb.TYP[2]
Q = cb.lsb()
TYP_KEY = "mos_tt/27/1.2"


def _sim(plot: str, vecs: dict, where: str = "synthetic") -> Sim:
    """A finished run holding `plot`.dat's vectors (no deck file: nothing is read from disk)."""
    return Sim(Path("/nonexistent") / where / "deck.cir", "",
               files={plot: {k: np.asarray(v, float) for k, v in vecs.items()}})


def _case(folder: str) -> Sim:
    return Sim(CASES / folder / "deck.cir", "")


def _copy_case(tmp_path, folder: str, fn: str, edit) -> Sim:
    """A copy of a committed output with edit(text) -> text applied (a garbled input)."""
    d = tmp_path / folder
    d.mkdir(parents=True, exist_ok=True)
    (d / fn).write_text(edit((CASES / folder / fn).read_text()))
    return Sim(d / "deck.cir", "")


def _clock(t, nper):
    """CLK of the benches: low for the first half period, rising at iT + T/2 over TR, falling at
    (i + 1) T over TR; 50 % crossing at iT + T/2 + TR/2."""
    xs, ys = [0.0], [0.0]
    for i in range(nper + 1):
        xs += [i * T + T / 2, i * T + T / 2 + TR, (i + 1) * T, (i + 1) * T + TR]
        ys += [0.0, VDD, VDD, 0.0]
    return np.interp(t, xs, ys)


def _edge(i):
    return i * T + T / 2 + TR / 2


# ---------------------------------------------------------------- a synthetic comparator run
def _comparator_tran(periods, dt=0.5e-12, extra_periods=0.5):
    """tran vectors of a comparator deciding each period as told: periods = list of dict(t_dec
    (s after the CLK 50 % point, None = undecided), bit, tau (regeneration time constant, None =
    a step with no growth to measure)).  |lp - ln| grows as (VDD/2) exp((t - tc - t_dec)/tau),
    so it crosses VDD/2 exactly t_dec after the edge and grows with tau through 2..60 mV; an
    undecided period grows from 0.1 mV to 0.1 V and stops; reset (CLK low) holds lp = ln.  The
    outputs switch to the period's bit 100 ps after t_dec (a 20 ps ramp), and hold otherwise."""
    n = len(periods)
    t = np.arange(0.0, (n + extra_periods) * T + dt / 2, dt)
    dl = np.zeros_like(t)
    ox, oy = [0.0], [float(1 - periods[0]["bit"])]
    state = oy[0]
    for i, p in enumerate(periods):
        tc = _edge(i)
        m = (t >= tc) & (t < (i + 1) * T)
        s = 1.0 if p["bit"] else -1.0
        x = t[m] - tc
        if p["t_dec"] is None:
            dl[m] = s * np.minimum(0.1, 1e-4 * np.exp(x / p["tau"]))
            continue
        if p["tau"] is None:
            dl[m] = s * np.where(x >= p["t_dec"], VDD, 1e-4)
        else:
            dl[m] = s * np.minimum(VDD, VDD / 2 * np.exp((x - p["t_dec"]) / p["tau"]))
        if p["bit"] != state:
            to = tc + p["t_dec"] + 100e-12
            ox += [to - 10e-12, to + 10e-12]
            oy += [state, float(p["bit"])]
            state = float(p["bit"])
    op = VDD * np.interp(t, ox, oy)
    return {"time": t, "v(clk)": _clock(t, n), "v(outp)": op, "v(outn)": VDD - op,
            "v(xdut.lp)": 0.6 + dl / 2, "v(xdut.ln)": 0.6 - dl / 2}


def _decision_case(th_pos=-4e-6, th_neg=3e-6, tau_in=30e-12, c=50e-12, tau_regen=25e-12, near_taus=(26e-12, 27e-12),
                   head=(300e-12, 340e-12, 310e-12, 320e-12), undecided=(), regen_step=False):
    """The decision deck's inputs (decision_vids) decided by a comparator whose threshold sits at
    th_pos after a positive and th_neg after a negative large input, each small decision after
    t = c - tau_in ln|vid - th|; the two small decisions nearest their threshold regenerate with
    near_taus (in period order), the others with tau_regen; `undecided`: periods that do not
    decide.  Returns (vids, periods, small: list of (period, vid, th, dist, t))."""
    vids = cb.decision_vids(Q)
    periods, small = [], []
    for i, v in enumerate(vids):
        if i < 4:
            periods.append(dict(t_dec=head[i], bit=int(v > 0), tau=tau_regen))
        elif abs(v) >= cb.BIG:
            periods.append(dict(t_dec=150e-12, bit=int(v > 0), tau=tau_regen))
        else:
            th = th_pos if vids[i - 1] > 0 else th_neg
            dist = abs(v - th)
            td = c - tau_in * math.log(dist)
            small.append((i, v, th, dist, td))
            periods.append(dict(t_dec=td, bit=int(v > th), tau=tau_regen))
    dmin = min(s[3] for s in small)
    near = [s[0] for s in small if s[3] <= cb.TAU_NEAR * dmin]
    assert len(near) == len(near_taus), near
    for i, tau in zip(near, near_taus):
        periods[i]["tau"] = tau
    for i in undecided:
        periods[i]["t_dec"] = None
    if regen_step:
        for i in near:
            periods[i]["tau"] = None
    return vids, periods, small


# ---------------------------------------------------------------- functional_reduce
def test_functional_reduce_latch_and_output_times_are_positive_and_known():
    """Each period's latch time is CLK 50 % to |lp - ln| = VDD/2 and the output time CLK 50 % to
    OUTP = OUTN, both after the edge (positive: tl - tc, not tc - tl), and the held bit is read
    before the next edge."""
    head = (300e-12, 340e-12, 310e-12, 320e-12)
    periods = [dict(t_dec=td, bit=b, tau=25e-12) for td, b in zip(head, (1, 0, 1, 0))]
    rows = cb.functional_reduce(_sim("tran", _comparator_tran(periods)), cb.TYP, [Q / 4, -Q / 4, Q / 4, -Q / 4])
    assert [r["bit"] for r in rows] == [1, 0, 1, 0] and all(r["full_swing"] for r in rows)
    for r, td in zip(rows, head):
        assert r["t_latch"] == pytest.approx(td, abs=0.05e-12)
        assert r["t_out"] == pytest.approx(td + 100e-12, abs=0.05e-12)


def test_functional_reduce_undecided_is_not_measured():
    """A period whose latch never reaches VDD/2 has no latch time (None), not a number; its
    output holds the previous decision (no output time)."""
    periods = [dict(t_dec=300e-12, bit=1, tau=25e-12), dict(t_dec=None, bit=0, tau=25e-12)]
    rows = cb.functional_reduce(_sim("tran", _comparator_tran(periods)), cb.TYP, [Q / 4, -Q / 4])
    assert rows[1]["t_latch"] is None and rows[1]["t_out"] is None and rows[1]["bit"] == 1


def test_functional_reduce_garbled_inputs_fail_in_one_line(tmp_path):
    """On the committed typical decision deck's output: a missing vector, a run cut short before
    the last decision is read, a value that is not a number, and a run without a rising clock
    edge are each one line naming tran.dat."""
    vids = cb.decision_vids(Q)

    def drop_column(name):
        def edit(text):
            lines = text.splitlines()
            j = lines[0].split().index(name)
            return "\n".join(" ".join(w for k, w in enumerate(l.split()) if k != j) for l in lines) + "\n"
        return edit

    def truncate(text):
        lines = text.splitlines()
        return "\n".join(lines[:len(lines) // 2]) + "\n"

    def nan(text):
        lines = text.splitlines()
        w = lines[100].split()
        w[4] = "nan"
        lines[100] = " ".join(w)
        return "\n".join(lines) + "\n"

    for k, (edit, what) in enumerate([(drop_column("v(xdut.lp)"), r"no vector v\(xdut\.lp\)"), (truncate, "truncated"),
                                      (nan, "finite")]):
        for reducer in (lambda s: cb.functional_reduce(s, cb.TYP, vids), lambda s: cb.decision_reduce(s, cb.TYP)):
            s = _copy_case(tmp_path / f"g{k}", "decision_typ", "tran.dat", edit)
            with pytest.raises(SimError) as e:
                reducer(s)
            assert "tran.dat" in one_line(e) and re.search(what, str(e.value)), str(e.value)
    v = _comparator_tran([dict(t_dec=300e-12, bit=1, tau=25e-12)] * 2)
    v["v(clk)"] = np.zeros_like(v["time"])
    with pytest.raises(SimError, match="no rising CLK edge in clock period 0") as e:
        cb.functional_reduce(_sim("tran", v), cb.TYP, [Q / 4, -Q / 4])
    one_line(e)


# ---------------------------------------------------------------- _regen_tau
def test_regen_tau_known_growth():
    """|lp - ln| = 0.1 mV exp(t / tau) from the window's start: tau comes back, in either sign of
    lp - ln; 2..60 mV lies inside the window."""
    t = np.arange(0, 1e-9, 0.5e-12)
    for tau in (20e-12, 45e-12):
        for s in (1, -1):
            dl = s * np.minimum(VDD, 1e-4 * np.exp(t / tau))
            assert cb._regen_tau(t, dl, 0.0, 1e-9) == pytest.approx(tau, rel=1e-6, abs=0)
    # only the window [t0, t1] counts: a faster growth outside it is not seen
    dl = np.where(t < 0.5e-9, 1e-4 * np.exp(t / 10e-12), 1e-4 * np.exp((t - 0.5e-9) / 30e-12))
    assert cb._regen_tau(t, np.minimum(dl, VDD), 0.5e-9, 1e-9) == pytest.approx(30e-12, rel=1e-6, abs=0)


def test_regen_tau_not_measured():
    """No growth through 2..60 mV in the window (stays below, starts above, a step with fewer
    than four points in it, decays, empty window): nan, never a number."""
    t = np.arange(0, 1e-9, 0.5e-12)
    for dl in (np.full_like(t, 1e-3),                      # stays below 2 mV
               np.full_like(t, 0.1),                       # above 60 mV throughout
               np.where(t > 0.4e-9, 0.5, 1e-4),            # a step: no growth to fit
               0.1 * np.exp(-t / 30e-12)):                 # decays
        assert math.isnan(cb._regen_tau(t, dl, 0.0, 1e-9))
    assert math.isnan(cb._regen_tau(t, 1e-4 * np.exp(t / 20e-12), 2e-9, 3e-9))


# ---------------------------------------------------------------- decision_reduce
@pytest.mark.parametrize("near_taus", [(26e-12, 27e-12), (27e-12, 26e-12), (33e-12, 35e-12), (35e-12, 33e-12)],
                         ids=["tau_in-steeper", "tau_in-steeper-swapped", "tau-steeper", "tau-steeper-swapped"])
def test_decision_reduce_known_answer(near_taus):
    """The decision deck of a comparator with a known memory (thresholds after each sign), decision
    law and regeneration: decision_reduce finds the thresholds, tau_in, tau (the larger of the two
    nearest trajectories', in either period order), extrapolates from the slowest decision along
    the larger of tau and tau_in (either being the larger), and gives p_meta = 2 dv_meta / LSB;
    the 1/4 LSB times are the slowest of the head (the output's from the second period on)."""
    tau_in, th_pos, th_neg = 30e-12, -4e-6, 3e-6
    vids, periods, small = _decision_case(th_pos, th_neg, tau_in, near_taus=near_taus)
    d = cb.decision_reduce(_sim("tran", _comparator_tran(periods)), cb.TYP)
    assert d["bracketed"] and d["correct_qlsb"] and d["wrong_small"] == 0 and d["wrong_eff"] == 0
    assert d["th_pos"] == pytest.approx(th_pos, abs=0.05e-6) and d["th_neg"] == pytest.approx(th_neg, abs=0.05e-6)
    assert d["tau_in"] == pytest.approx(tau_in, rel=2e-3, abs=0)
    assert d["tau"] == pytest.approx(max(near_taus), rel=1e-3, abs=0)
    assert d["t_latch_qlsb"] == pytest.approx(340e-12, abs=0.05e-12)
    assert d["t_out_qlsb"] == pytest.approx(440e-12, abs=0.05e-12)        # periods 1..3: 340 + 100 ps
    i, v, th, dist, td = max(small, key=lambda s: s[4])                   # the slowest decision
    assert d["anchor"]["vid"] == v and d["anchor"]["dist"] == pytest.approx(dist, rel=1e-2, abs=0)
    assert d["anchor"]["t_latch"] == pytest.approx(td, abs=0.05e-12)
    ttau = max(max(near_taus), tau_in)
    dv = dist * math.exp((td - T / 2) / ttau)
    assert d["dv_meta"] == pytest.approx(dv, rel=3e-2, abs=0)
    assert d["p_meta"] == pytest.approx(2 * dv / Q, rel=3e-2, abs=0)
    assert d["n_small"] == 12 and set(d["t_latch_small"]) == {"1e-05", "1e-04", "1e-03"}
    # the slowest decision per amplitude
    for a, key in ((1e-5, "1e-05"), (1e-4, "1e-04"), (1e-3, "1e-03")):
        assert d["t_latch_small"][key] == pytest.approx(max(s[4] for s in small if abs(s[1]) == a), abs=0.05e-12)


@pytest.mark.parametrize("head", [(300e-12, 340e-12, 310e-12, 320e-12), (340e-12, 300e-12, 330e-12, 310e-12)])
def test_decision_reduce_quarter_lsb_times_slowest(head):
    """t_latch at 1/4 LSB is the slowest of the four head decisions, t_out the slowest output of
    periods 1..3 (period 0's output need not toggle), in either order of the inputs."""
    d = cb.decision_reduce(_sim("tran", _comparator_tran(_decision_case(head=head)[1])), cb.TYP)
    assert d["t_latch_qlsb"] == pytest.approx(max(head), abs=0.05e-12)
    assert d["t_out_qlsb"] == pytest.approx(max(head[1:]) + 100e-12, abs=0.05e-12)


def test_decision_reduce_memory_flips_small_decisions():
    """Thresholds beyond +-10 uV (th_pos -15 uV, th_neg +12 uV): the two 10 uV decisions against
    the previous sign come out of the wrong sign about 0 V (wrong_small 2) but right about the
    fitted thresholds (wrong_eff 0)."""
    vids, periods, small = _decision_case(-15e-6, 12e-6, near_taus=(26e-12,))
    d = cb.decision_reduce(_sim("tran", _comparator_tran(periods)), cb.TYP)
    assert d["wrong_small"] == 2 and d["wrong_eff"] == 0
    assert d["th_pos"] == pytest.approx(-15e-6, abs=0.1e-6) and d["th_neg"] == pytest.approx(12e-6, abs=0.1e-6)


def test_decision_reduce_undecided_sets_dv_meta():
    """A small decision still undecided a period after its edge (the one nearest its threshold,
    period 21) was within dv_meta at T/2: dv_meta is the larger of the extrapolation from the
    slowest decided one and its distance (here its distance: ~6 uV, far above 1e-14 V)."""
    vids, periods, small = _decision_case(near_taus=(26e-12, 27e-12), undecided=(21,))
    d = cb.decision_reduce(_sim("tran", _comparator_tran(periods)), cb.TYP)
    assert d["t_latch_small"]["1e-05"] == math.inf
    dist21 = abs(vids[21] - d["th_pos"])
    assert dist21 == pytest.approx(6e-6, rel=0.05, abs=0)
    assert d["dv_meta"] == dist21 and d["p_meta"] == pytest.approx(2 * dist21 / Q, rel=1e-9, abs=0)


def test_decision_reduce_extrapolation_above_undecided_distance():
    """The other order: the extrapolation from the slowest decided decision (tau_in = 100 ps,
    decided 53 ps before T/2) is larger than the undecided decision's distance (2 uV): dv_meta is
    the extrapolation."""
    tau_in, c = 100e-12, -240e-12
    vids, periods, small = _decision_case(-8e-6, 3e-6, tau_in=tau_in, c=c, tau_regen=25e-12, near_taus=(90e-12,),
                                          undecided=(21,))
    d = cb.decision_reduce(_sim("tran", _comparator_tran(periods)), cb.TYP)
    decided = [s for s in small if s[0] != 21]
    i, v, th, dist, td = max(decided, key=lambda s: s[4])
    dv = dist * math.exp((td - T / 2) / max(d["tau"], tau_in))
    assert dv > 3e-6 > abs(vids[21] - d["th_pos"])
    assert d["dv_meta"] == pytest.approx(dv, rel=3e-2, abs=0)


def test_decision_reduce_without_tau_is_not_measured():
    """The trajectories nearest the threshold do not grow through 2..60 mV (a step): tau is nan and
    so are dv_meta and p_meta (not measured), never the unextrapolated distance."""
    d = cb.decision_reduce(_sim("tran", _comparator_tran(_decision_case(regen_step=True)[1])), cb.TYP)
    assert math.isnan(d["tau"]) and math.isnan(d["dv_meta"]) and math.isnan(d["p_meta"])
    assert math.isnan(cb.t_eval_needed(dict(d, tau_in=float("nan")), Q))


def test_decision_reduce_on_committed_typ_deck_gives_the_record():
    """A cut of the typical corner's decision deck output (comp_benches.decision_calls at
    mos_tt/27/1.2; the rows decision_reduce reads, as the README beside it says): decision_reduce
    gives the recorded figures of converter.yaml's comp_record (tau 29.5 ps, tau_in 29.4 ps,
    dv_meta, p_meta) and the long form's typical row (t_latch 343 ps, t_out 458 ps at 1/4 LSB,
    0 wrong of 12).  A change of the reducers that moves a recorded figure fails here before the
    long form is re-recorded."""
    rec = ab.C.design()["comp_record"]
    assert rec["digest"] == cb.record_digest(), \
        "comparator re-recorded: run and cut its typical decision deck again (tests/cases/gates_comp/)"
    d = cb.decision_reduce(_case("decision_typ"), cb.TYP)
    for k in ("tau", "tau_in", "dv_meta", "p_meta"):
        assert d[k] == pytest.approx(rec["decision"][TYP_KEY][k], rel=1e-5, abs=0), k
    assert d["t_latch_qlsb"] == pytest.approx(343.1e-12, abs=0.1e-12)
    assert d["t_out_qlsb"] == pytest.approx(458.2e-12, abs=0.1e-12)
    assert d["correct_qlsb"] and d["wrong_small"] == 0 and d["wrong_eff"] == 0 and d["bracketed"]
    assert all(0 < x["t_latch"] < T / 2 for x in d["decisions"])
    # the converter's p_meta row from these figures, as from the record (6 digits)
    assert ab.p_meta_of(d)["p_meta"] == pytest.approx(ab.p_meta("typ")["p_meta"], rel=1e-4, abs=0)


# ---------------------------------------------------------------- fit_thresholds' parts
@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 3, 1, 4, 2, 0]])
def test_bracket_is_above_every_zero_below_every_one(order):
    v = np.array([-3e-6, -2e-6, -1e-6, 2e-6, 4e-6, 5e-6])[order]
    bit = np.array([0, 0, 0, 1, 1, 1])[order]
    assert cb._bracket(v, bit) == (-1e-6, 2e-6)
    assert cb._bracket(v, np.ones(6)) == (-math.inf, -3e-6)
    assert cb._bracket(v, np.zeros(6)) == (5e-6, math.inf)


def test_line_fit_recovers_the_law():
    """t = c - tau ln d exactly on the first candidate (rms 0), not on the second."""
    d = np.array([1e-3, 1e-4, 1e-5, 3e-6])
    t = 50e-12 - 30e-12 * np.log(d)
    lnd = np.log(np.vstack([d, d + 5e-6]))
    c, tau, rms = cb._line_fit(lnd, t)
    assert c[0] == pytest.approx(50e-12, rel=1e-9, abs=0) and tau[0] == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert rms[0] < 1e-20 and rms[1] > 1e-13


# ---------------------------------------------------------------- kick_reduce
KICK_D = 1e-12          # the deviation of an edge starts this long after it (the clock's ramp)


def _kick_tran(amps_p, amps_n, resid_p, resid_n, tau=50e-12, dt=0.1e-12):
    """VRP, VRN about VCM: from KICK_D after clock edge j (at j T/2, j = 1..16) a deviation A_j
    exp(-(t - t_j - KICK_D)/tau) until the next one's, and a residual r_i over the 20 ps before
    each rising edge (the comparator samples there)."""
    t = np.arange(0.0, 8.5 * T + dt / 2, dt)
    out = {"time": t}
    for pin, amps, resid in (("vrp", amps_p, resid_p), ("vrn", amps_n, resid_n)):
        dev = np.zeros_like(t)
        for j, a in enumerate(amps, 1):
            t0 = j * T / 2 + KICK_D
            m = (t >= t0) & (t < t0 + T / 2)
            dev[m] = a * np.exp(-(t[m] - t0) / tau)
        for i, r in resid.items():
            m = (t >= i * T + T / 2 - 20e-12) & (t < i * T + T / 2)
            dev[m] += r
        out[f"v({pin})"] = COND["vcm"] + dev
    return out


def _kick_expected(amps, resid, tau=50e-12, rtap=40.0):
    """q per edge of the reducer's twelve windows (edges j = 5..16), peak from 2T on, settle,
    residual at the sampling edges of periods 3..7."""
    qs = []
    for j in range(5, 17):
        q = -amps[j - 1] * tau * (1 - math.exp(-(T / 2 - KICK_D) / tau)) / rtap
        if j % 2 == 0 and j // 2 in resid:              # the residual before the next rising edge
            q -= resid[j // 2] * 20e-12 / rtap
        qs.append(q)
    settle = max(KICK_D + tau * math.log(abs(amps[j - 1]) / 1e-4) for j in range(5, 17))
    return dict(q=max(abs(x) for x in qs), peak=max(abs(a) for a in amps[3:]),
                at_sample=max(abs(resid[i]) for i in range(3, 8)), settle=settle)


KICK_A = [40e-3, -3e-3, 2e-3, -3e-3, 8e-3, -5e-3, 6e-3, -4e-3, 7e-3, -5e-3, 6e-3, -4.5e-3, 7.5e-3, -5e-3, 6e-3, -4e-3]
KICK_R = {3: 2e-5, 4: -3e-5, 5: 5e-5, 6: 1e-5, 7: -2e-5}


@pytest.mark.parametrize("rev", [False, True], ids=["as-is", "reversed"])
def test_kick_reduce_known_answer(rev):
    """VRP's rising-edge (positive) deviations are the larger: the largest charge per edge is
    negative and q_edge is its magnitude (max |q|, not max q); VRN the mirror image (positive
    charge larger).  Peak, charge, residual at the sampling edge and settling are the greatest of
    unequal edges, in either order of the edges (the startup edge at T/2, 40 mV, is before the
    two periods the reducer skips)."""
    a = KICK_A[:4] + (KICK_A[4:][::-1] if rev else KICK_A[4:])
    r = dict(zip(KICK_R, list(KICK_R.values())[::-1])) if rev else KICK_R
    an = [-x for x in a]
    rn = {i: -x for i, x in r.items()}
    k = cb.kick_reduce(_sim("tran", _kick_tran(a, an, r, rn)), cb.TYP, 40.0)
    for pin, amps, res in (("vrp", a, r), ("vrn", an, rn)):
        e = _kick_expected(amps, res)
        got = k[pin]
        assert got["q_edge"] == pytest.approx(e["q"], rel=3e-3, abs=0), pin
        assert got["c_kb"] == pytest.approx(e["q"] / VDD, rel=3e-3, abs=0), pin
        assert got["peak"] == pytest.approx(e["peak"], rel=3e-3, abs=0), pin
        assert got["at_sample"] == pytest.approx(e["at_sample"], rel=1e-3, abs=0), pin
        assert got["settle_0p1mV"] == pytest.approx(e["settle"], abs=0.2e-12), pin
    # on VRP the negative charge is the larger one: max(q) would take the other edge
    qs = [-x * 50e-12 / 40.0 for x in a[4:]]
    assert max(qs) < max(abs(x) for x in qs)


def test_kick_reduce_garbled_inputs():
    v = _kick_tran(KICK_A, KICK_A, KICK_R, KICK_R)
    short = {k: x[: len(x) * 3 // 4] for k, x in v.items()}
    with pytest.raises(SimError, match="truncated") as e:
        cb.kick_reduce(_sim("tran", short), cb.TYP, 40.0)
    one_line(e)
    with pytest.raises(SimError, match=r"no vector v\(vrn\)") as e:
        cb.kick_reduce(_sim("tran", {k: x for k, x in v.items() if k != "v(vrn)"}), cb.TYP, 40.0)
    one_line(e)
    bad = dict(v, **{"v(vrp)": np.where(np.arange(len(v["time"])) == 500, np.nan, v["v(vrp)"])})
    with pytest.raises(SimError, match="non-finite") as e:
        cb.kick_reduce(_sim("tran", bad), cb.TYP, 40.0)
    one_line(e)


# ---------------------------------------------------------------- power_reduce
def _power_tran(nper=4, i0=100e-6, qpulse=(2e-13, 3e-13, 2.5e-13, 4e-13), iclk=2e-6, dt=0.5e-12):
    t = np.arange(0.0, (nper + 0.5) * T + dt / 2, dt)
    idd = np.full_like(t, i0)
    for i, qp in enumerate(qpulse[:nper]):               # a 100 ps square pulse of charge qp mid-period
        m = (t >= i * T + 0.7 * T) & (t < i * T + 0.7 * T + 100e-12)
        idd[m] += qp / 100e-12
    return {"time": t, "idd": idd, "iclk": np.full_like(t, iclk), "v(clk)": _clock(t, nper)}


def test_power_reduce_known_answer():
    """Energy per conversion over the whole periods after the first two: (I0 T + the pulses'
    charge) VDD / n; the clock's: its current times CLK (VDD T/2 per period) / n; powers at fs."""
    p = cb.power_reduce(_sim("tran", _power_tran()), cb.TYP)
    e_vdd = (100e-6 * T + (2.5e-13 + 4e-13) / 2) * VDD
    e_clk = 2e-6 * VDD * T / 2
    assert p["e_conv"] == pytest.approx(e_vdd, rel=2e-3, abs=0)
    assert p["e_clk"] == pytest.approx(e_clk, rel=2e-3, abs=0)
    assert p["p_fs"] == pytest.approx(e_vdd * COND["fs"], rel=2e-3, abs=0)
    assert p["p_total_fs"] == pytest.approx((e_vdd + e_clk) * COND["fs"], rel=2e-3, abs=0)


def test_power_reduce_garbled_inputs():
    """A run ending inside a period, one without a whole period after the first two, a missing
    vector: one line each, never an energy over a part of a period."""
    v = _power_tran()
    for end, what in ((3.96 * T, "inside a clock period"), (2.25 * T, "inside a clock period"),
                      (2.5 * T, "no whole clock period")):
        cut = {k: x[v["time"] <= end + 1e-15] for k, x in v.items()}
        with pytest.raises(SimError, match=what) as e:
            cb.power_reduce(_sim("tran", cut), cb.TYP)
        one_line(e)
    with pytest.raises(SimError, match="no vector iclk"):
        cb.power_reduce(_sim("tran", {k: x for k, x in v.items() if k != "iclk"}), cb.TYP)


# ---------------------------------------------------------------- cin_reduce
def _cin_tran(C, G, amp=0.05, dt=1e-12):
    f = COND["fs"] * cb.CIN_HARM / cb.CIN_CYC
    t = np.arange(0.0, (cb.CIN_CYC + 2.5) * T + dt / 2, dt)
    w = 2 * np.pi * f
    vd = amp * np.sin(w * t + 0.3)
    idf = C * amp * w * np.cos(w * t + 0.3) + G * vd
    return {"time": t, "v(vid)": vd, "iip": idf + 1e-6, "iin": -idf + 1e-6}


@pytest.mark.parametrize("C,G", [(25e-15, 2e-7), (12e-15, -1e-6)])
def test_cin_reduce_known_answer(C, G):
    """i_d = C dv_d/dt + G v_d (half the difference of the input currents; a common current
    cancels): C_diff = C, G_diff = G."""
    r = cb.cin_reduce(_sim("tran", _cin_tran(C, G)), cb.TYP, 0.0)
    assert r["c_diff"] == pytest.approx(C, rel=1e-3, abs=0)
    assert r["g_diff"] == pytest.approx(G, rel=1e-3, abs=1e-9)


def test_cin_reduce_garbled_inputs():
    v = _cin_tran(25e-15, 0.0)
    with pytest.raises(SimError, match="truncated") as e:
        cb.cin_reduce(_sim("tran", {k: x[: len(x) // 2] for k, x in v.items()}), cb.TYP, 0.0)
    one_line(e)
    with pytest.raises(SimError, match="no input sine") as e:
        cb.cin_reduce(_sim("tran", dict(v, **{"v(vid)": np.full_like(v["time"], 1e-3)})), cb.TYP, 0.0)
    one_line(e)


# ---------------------------------------------------------------- noise_reduce, gamma_reduce
K_T = cb.K * 300.15
GMS = {"M1": 2e-3, "M2": 1.5e-3, "M3": -0.5e-3, "M4": 0.8e-3}      # M3's sign: the variance takes |gm|


def _ltv_tran(taus=(30e-12, 40e-12, 35e-12, 45e-12), dt=0.25e-12):
    """The noise deck's six periods: from each rising edge (evaluations 2..5) |lp - ln| = 0.1 mV
    exp((t - t0)/tau_i), so it reaches 50 mV tau_i ln 500 after the edge; constant gm per device."""
    t = np.arange(0.0, 6.5 * T + dt / 2, dt)
    dl = np.zeros_like(t)
    for i, tau in zip(range(2, 6), taus):
        t0 = i * T + T / 2
        m = (t >= t0) & (t < t0 + T / 2)
        dl[m] = np.minimum(VDD, 1e-4 * np.exp((t[m] - t0) / tau))
    out = {"time": t, "v(xdut.lp)": 0.6 + dl / 2, "v(xdut.ln)": 0.6 - dl / 2}
    for m, g in GMS.items():
        out[f"@n.xdut.x{m.lower()}.nsg13_lv_nmos[gm]"] = np.full_like(t, g)
    return out


def test_noise_reduce_known_answer():
    """sigma^2 = sum_k 2 k T gamma |gm_k| dt_i / ((gm1 + gm2)/2 dt_i)^2 over each evaluation's
    dt_i = tau_i ln 500; sigma_n the mean over the four evaluations."""
    taus, gamma = (30e-12, 40e-12, 35e-12, 45e-12), 0.8
    r = cb.noise_reduce(_sim("tran", _ltv_tran(taus)), cb.TYP, gamma)
    gsum, gsig = sum(abs(g) for g in GMS.values()), (GMS["M1"] + GMS["M2"]) / 2
    sig = [math.sqrt(2 * K_T * gamma * gsum * tau * math.log(500)) / (gsig * tau * math.log(500)) for tau in taus]
    assert r["sigma_n"] == pytest.approx(np.mean(sig), rel=3e-3, abs=0)
    assert r["gamma"] == gamma


def test_noise_reduce_not_measured_or_garbled():
    """An evaluation that never reaches 50 mV, or no gamma: sigma_n nan (not measured); a missing
    gm vector or a run ending early: one line."""
    v = _ltv_tran()
    flat = dict(v, **{"v(xdut.lp)": np.full_like(v["time"], 0.6), "v(xdut.ln)": np.full_like(v["time"], 0.6)})
    assert math.isnan(cb.noise_reduce(_sim("tran", flat), cb.TYP, 0.8)["sigma_n"])
    assert math.isnan(cb.noise_reduce(_sim("tran", v), cb.TYP, float("nan"))["sigma_n"])
    gm3 = "@n.xdut.xm3.nsg13_lv_nmos[gm]"
    with pytest.raises(SimError, match=re.escape(gm3)) as e:
        cb.noise_reduce(_sim("tran", {k: x for k, x in v.items() if k != gm3}), cb.TYP, 0.8)
    one_line(e)
    with pytest.raises(SimError, match="truncated"):
        cb.noise_reduce(_sim("tran", {k: x[: len(x) * 4 // 5] for k, x in v.items()}), cb.TYP, 0.8)


def test_gamma_reduce_known_and_committed():
    """gamma = Sid / (4 k T gm), T in kelvin: 0.8 from Sid = 4 k T 0.8 gm at 27 C; the kit's input
    device at typ (committed noise.dat, op.dat of noise_adc_comp_dev.cir): 0.812."""
    gm = 4.7e-4
    s = Sim(Path("/nonexistent/deck.cir"), "", files={"noise": {"sid": np.array([4 * K_T * 0.8 * gm])},
                                                       "op": {"gm": np.array([gm])}})
    assert cb.gamma_reduce(s, cb.TYP) == pytest.approx(0.8, rel=1e-12, abs=0)
    assert cb.gamma_reduce(s, ("mos_tt", 125, 1.2)) == pytest.approx(0.8 * 300.15 / 398.15, rel=1e-12, abs=0)
    assert cb.gamma_reduce(_case("gamma_typ"), cb.TYP) == pytest.approx(0.81175, rel=1e-4, abs=0)


def test_gamma_reduce_garbled():
    for sid, gm in ((1e-24, 0.0), (-1e-24, 1e-3), (1e-24, -1e-3)):
        s = Sim(Path("/nonexistent/deck.cir"), "",
                files={"noise": {"sid": np.array([sid])}, "op": {"gm": np.array([gm])}})
        with pytest.raises(SimError, match="must be > 0") as e:
            cb.gamma_reduce(s, cb.TYP)
        one_line(e)
    s = Sim(Path("/nonexistent/deck.cir"), "",
            files={"noise": {"onoise": np.array([1.0])}, "op": {"gm": np.array([1e-3])}})
    with pytest.raises(SimError, match="no vector sid"):
        cb.gamma_reduce(s, cb.TYP)


# ---------------------------------------------------------------- trim_reduce, offset_reduce
def test_trim_reduce_committed_typ():
    """The trim deck at typ (committed trim.dat): codes -31..31, the shift of code 0 is 0, every
    shift goes up with the code (threshold minus code 0's, not the reverse), one code ~ +2.5 mV
    (the recorded trim step 2.52 mV), and the ends clip at the bisection span (+-60 mV)."""
    r = cb.trim_reduce(_case("trim_typ"))
    assert r["codes"] == list(range(-31, 32))
    sh = dict(zip(r["codes"], r["shift"]))
    assert sh[0] == 0.0
    assert sh[1] == pytest.approx(ab.C.design()["comp_record"]["mc"]["step"], rel=0.05, abs=0)
    assert sh[-1] == pytest.approx(-sh[1], rel=0.05, abs=0)
    assert all(b >= a for a, b in zip(r["shift"], r["shift"][1:]))
    assert r["thr"][0] == pytest.approx(-0.06, abs=1e-4) and r["thr"][-1] == pytest.approx(0.06, abs=1e-4)


def test_trim_reduce_garbled(tmp_path):
    def no_zero(text):
        return "\n".join(l for l in text.splitlines() if not l.split()[0].startswith("0.000")) + "\n"

    with pytest.raises(SimError, match="no threshold at trim code 0") as e:
        cb.trim_reduce(_copy_case(tmp_path, "trim_typ", "trim.dat", no_zero))
    one_line(e)
    s = Sim(Path("/nonexistent/deck.cir"), "", files={"trim": {"code_index": np.array([-1.0, 0.0, 1.0]),
                                                              "thr": np.array([-2e-3, np.nan, 2e-3])}})
    with pytest.raises(SimError, match="non-finite values in thr"):
        cb.trim_reduce(s)


def test_offset_reduce_committed_typ():
    """Three Monte Carlo runs at typ (committed mc.dat, seed MC_SEED): raw, calibrated offsets and
    codes as written."""
    r = cb.offset_reduce(_case("mc_typ"))
    assert r["raw"] == [2.05078125e-03, -1.37695312e-02, -5.56640625e-03]
    assert r["trimmed"] == [-4.8828125e-04, -1.66015625e-03, -6.8359375e-04]
    assert r["codes"] == [-1, 5, 2]


def test_offset_reduce_garbled():
    base = {"offs": np.array([1e-3, 2e-3]), "offt": np.array([1e-4, 2e-4]), "codes": np.array([1.0, -1.0])}
    for bad, what in ((dict(base, offt=np.array([1e-4])), "unequal"),
                      (dict(base, offs=np.array([np.nan, 1e-3])), "non-finite"),
                      ({k: v for k, v in base.items() if k != "codes"}, "no vector codes")):
        with pytest.raises(SimError, match=what) as e:
            cb.offset_reduce(Sim(Path("/nonexistent/deck.cir"), "", files={"mc": bad}))
        one_line(e)


# ---------------------------------------------------------------- summary
def _corner(**over):
    kick = dict(peak=5e-3, q_edge=2e-14, c_kb=2e-14, at_sample=2e-5, settle_0p1mV=9e-10)
    r = dict(decision=dict(correct_qlsb=True, t_latch_qlsb=3e-10, t_out_qlsb=4.5e-10, tau=3e-11, tau_in=3e-11,
                           dv_meta=1e-12, p_meta=1e-10, wrong_small=0, n_small=12, t_latch_small={"1e-05": 6e-10}),
             functional={"+0.0000": True}, power=dict(e_conv=3.8e-13, p_fs=1.9e-4, e_clk=5e-15, p_total_fs=1.95e-4),
             kick=dict(vrp=dict(kick), vrn=dict(kick)), noise=dict(sigma_n=4e-4, gamma=0.8), cin={"+0.0000": 2.5e-14})
    for path, v in over.items():
        *head, last = path.split("/")
        d = r
        for h in head:
            d = d[h]
        if v is _DEL:
            del d[last]
        else:
            d[last] = v
    return r


_DEL = object()


def _mc(**over):
    m = dict(n=200, sigma_raw=0.0115, sigma_trim=7e-4, code_range_sigma=6.0, yield_trim=0.999, shapiro_p_raw=0.5,
             shapiro_p_trim=0.4, mean_raw=0.0, mean_trim=0.0, max_code=10)
    m.update(over)
    return m


def _res(corners, mc=None):
    return dict(form="long", cell="adc_comp_x", lsb=Q, conditions=COND, corners=corners,
                mc={"mos_tt/27/1.2@+0.0000": _mc()} if mc is None else mc, errors={}, run={})


# (figure, path in a corner, a smaller and a larger value; the worst is the larger)
CORNER_FIGURES = [
    ("t_out", "decision/t_out_qlsb", 4e-10, 6e-10),
    ("tau", "decision/tau", 3e-11, 1.1e-10),
    ("p_meta", "decision/p_meta", 1e-10, 2e-3),
    ("noise", "noise/sigma_n", 4e-4, 6e-4),
    ("power", "power/p_total_fs", 1.9e-4, 3e-4),
    ("e_conv", "power/e_conv", 3.8e-13, 6e-13),
    ("kick_peak", "kick/vrp/peak", 5e-3, 9e-3),
    ("kick_at_sample", "kick/vrp/at_sample", 2e-5, 7e-5),
    ("kick_settle", "kick/vrp/settle_0p1mV", 8e-10, 9.9e-10),
    ("q_kick", "kick/vrp/q_edge", 2e-14, 2.8e-14),
]
# (figure, key of a Monte Carlo set, the worse and the better value)
MC_FIGURES = [
    ("sigma_raw", "sigma_raw", 0.0199, 0.0115),
    ("sigma_trim", "sigma_trim", 1.1e-3, 7e-4),
    ("trim_range_sigma", "code_range_sigma", 5.3, 6.0),
    ("lin_yield", "yield_trim", 0.96, 0.999),
]
A, B = "mos_tt/27/1.2", "mos_ss/-40/1.08"


@pytest.mark.parametrize("fig,path,lo,hi", CORNER_FIGURES, ids=[f[0] for f in CORNER_FIGURES])
def test_summary_worst_over_corners_both_orders(fig, path, lo, hi):
    """Each corner figure's worst is the largest over the corners, whichever corner holds it and
    wherever that corner comes in the results."""
    for ka, kb in ((A, B), (B, A)):
        for items in ([(ka, lo), (kb, hi)], [(kb, hi), (ka, lo)]):
            s = cb.summary(_res({k: _corner(**{path: v}) for k, v in items}))
            assert s[fig]["value"] == hi and s[fig]["corner"] == kb and not s[fig]["missing"], (fig, items)


@pytest.mark.parametrize("fig,key,worse,better", MC_FIGURES, ids=[f[0] for f in MC_FIGURES])
def test_summary_worst_over_monte_carlo_sets_both_orders(fig, key, worse, better):
    """The Monte Carlo figures' worst (largest sigma, smallest trim range and yield) over the sets,
    in either order."""
    sa, sb = "mos_tt/27/1.2@+0.0000", "mos_ff/125/1.32@+0.0000"
    for wk, bk in ((sa, sb), (sb, sa)):
        for items in ([(wk, worse), (bk, better)], [(bk, better), (wk, worse)]):
            s = cb.summary(_res({A: _corner()}, mc={k: _mc(**{key: v}) for k, v in items}))
            assert s[fig]["value"] == worse and s[fig]["corner"] == wk, (fig, items)


def test_summary_shapiro_smallest_of_raw_and_calibrated_both_orders():
    """The smallest Shapiro-Wilk p over raw and calibrated, and over the sets, in either order."""
    for raw, trim in ((0.02, 0.4), (0.4, 0.02)):
        for first in ("x", "y"):
            mc = {"x": _mc(shapiro_p_raw=raw, shapiro_p_trim=trim), "y": _mc()}
            mc = dict(sorted(mc.items(), key=lambda kv: kv[0] != first))
            s = cb.summary(_res({A: _corner()}, mc=mc))
            assert s["shapiro_p"]["value"] == 0.02 and s["shapiro_p"]["corner"] == "x"


def test_summary_functional_and_cin_worst_both_orders():
    """±1/4 LSB: one corner failing makes the figure 1 at that corner; C_in: the larger of the
    reference levels at a corner, and the larger corner."""
    for ka, kb in ((A, B), (B, A)):
        for rev in (False, True):
            def res(a, b):
                return _res(dict(([(kb, b), (ka, a)] if rev else [(ka, a), (kb, b)])))
            s = cb.summary(res(_corner(), _corner(**{"decision/correct_qlsb": False})))
            assert s["functional"]["value"] == 1 and s["functional"]["corner"] == kb and s["functional"]["ok"] is False
            s = cb.summary(res(_corner(cin={"+0.0000": 2.5e-14, "+0.4844": 2.4e-14}),
                               _corner(cin={"+0.0000": 2.6e-14, "+0.4844": 3.3e-14})))
            assert s["cin"]["value"] == 3.3e-14 and s["cin"]["corner"] == kb and s["cin"]["ok"] is False


MISSING = [(f, p) for f, p, _, _ in CORNER_FIGURES] + [("functional", "functional/+0.0000"),
                                                       ("functional", "decision/correct_qlsb")]


@pytest.mark.parametrize("fig,path", MISSING, ids=[f"{f}-{p}" for f, p in MISSING])
@pytest.mark.parametrize("how", ["absent", "nan", "none"])
def test_summary_missing_figure_at_one_corner_fails(fig, path, how):
    """A figure absent, nan or None at one corner is not measured there: the summary's verdict is a
    failure naming that corner (not the worst of the others), whatever the figure's limit, and
    the doc table says `not measured` and lists it among the unmet."""
    v = {"absent": _DEL, "nan": float("nan"), "none": None}[how]
    res = _res({A: _corner(), B: _corner(**{path: v})})
    e = cb.summary(res)[fig]
    assert e["ok"] is False and e["value"] is None and e["missing"] == [B] and B in e["corner"]
    table, fails = cb.summary_md(res)
    row = next(line for line in table.splitlines() if line.startswith(f"| {cb.LABELS[fig]}"))
    assert "not measured" in row and "**no**" in row
    assert f"- {cb.LABELS[fig]}: not measured at {B}" in fails


def test_summary_missing_block_and_inf():
    """A whole block missing (no decision, power, kick or noise result at a corner) and an
    infinite decision time (the output never crossed) fail as not measured."""
    for block in ("decision", "power", "kick", "noise"):
        s = cb.summary(_res({A: _corner(), B: _corner(**{block: None})}))
        failed = [k for k, e in s.items() if e["missing"] == [B]]
        assert failed and all(s[k]["ok"] is False for k in failed), block
    s = cb.summary(_res({A: _corner(), B: _corner(**{"decision/t_out_qlsb": math.inf})}))
    assert s["t_out"]["ok"] is False and s["t_out"]["missing"] == [B]


def test_summary_cin_measured_at_typical_only():
    """The long form measures C_in at the typical corner alone: there it is judged (of 1 corner
    measured); missing there it is not measured, a failure."""
    res = _res({A: _corner(), B: _corner(cin=_DEL)})
    e = cb.summary(res)["cin"]
    assert e["ok"] is True and e["corner"] == f"{A} (of 1 corners measured)" and not e["missing"]
    res = _res({A: _corner(cin=_DEL), B: _corner()})
    e = cb.summary(res)["cin"]
    assert e["ok"] is False and e["missing"] == [A]


def test_summary_monte_carlo_missing_fails():
    """No Monte Carlo set at all, or a set whose sigma is nan: the Monte Carlo figures are not
    measured, failures (not rows left out)."""
    s = cb.summary(_res({A: _corner()}, mc={}))
    for fig in ("sigma_raw", "sigma_trim", "trim_range_sigma", "lin_yield", "shapiro_p"):
        assert s[fig]["ok"] is False and s[fig]["value"] is None, fig
    s = cb.summary(_res({A: _corner()}, mc={"x": _mc(), "y": _mc(sigma_trim=float("nan"), shapiro_p_raw=float("nan"))}))
    assert s["sigma_trim"]["missing"] == ["y"] and s["shapiro_p"]["missing"] == ["y"] and s["sigma_raw"]["ok"] is True


def test_summary_all_measured_judged_as_before():
    """With every figure measured at every corner nothing is missing: limits decide, reported-only
    figures carry no verdict."""
    s = cb.summary(_res({A: _corner(), B: _corner()}))
    assert not any(e["missing"] for e in s.values())
    assert s["tau"]["ok"] is None and s["p_meta"]["ok"] is True and s["kick_settle"]["ok"] is True
    assert cb.summary_md(_res({A: _corner(), B: _corner()}))[1] == []


def test_has():
    assert cb._has(lambda r: r["x"], {"x": 1.0}) and cb._has(lambda r: r["x"], {"x": True})
    for r in ({}, {"x": None}, {"x": float("nan")}, {"x": math.inf}, {"x": "1.0"}, {"x": [1.0, 2.0]}, {"x": {}}, None):
        assert not cb._has(lambda r: r["x"], r), r
    assert not cb._has(lambda r: max(r["x"].values()), {"x": {}})


# ---------------------------------------------------------------- crosscheck_meta.count_reduce
def _count_sim(slow, tau=30e-12, dt=1e-12, corner="typ", u_star=None, tstop=None, drop=None, clk=True):
    """The count deck's vectors: copies in `slow` (36 grid indices) decide latest, their decision
    times following t_(k) = -tau ln((k - 1/2) h / 2) in the order given; the others decide at
    200 ps; each copy's decision (in the +20 mV frame) is the sign of u - u_star."""
    g = X.grid(corner)
    n = g["n"]
    tstop = tstop or 2 * T + 20e-12
    t = np.arange(0.0, tstop + dt / 2, dt)
    tc = _edge(1)
    td = np.full(n, 200e-12)
    for k, j in enumerate(slow, 1):
        td[j] = -tau * math.log((k - 0.5) * g["step"] / 2)
    u_star = (g["u"][min(slow)] + g["u"][max(slow)]) / 2 if u_star is None else u_star
    out = {"time": t, "v(clk)": _clock(t, 2) if clk else np.zeros_like(t)}
    for j in range(n):
        s = g["s"][j] * (1.0 if g["u"][j] > u_star else -1.0)
        x = t - tc
        dl = np.where(x >= 0, s * np.minimum(VDD, VDD / 2 * np.exp((x - td[j]) / 20e-12)), 0.0)
        out[f"v(x{j}.lp)"] = 0.6 + dl / 2
        out[f"v(x{j}.ln)"] = 0.6 - dl / 2
    if drop:
        del out[drop]
    return _sim("meta", out, "meta"), td


def _slow(evens, odds):
    """Grid indices: the even ones in range(*evens, 2) and the odd ones in range(*odds, 2); a tuple
    of such ranges for one sign gives several runs."""
    def idx(r):
        return [j for a, b in (r if isinstance(r[0], tuple) else [r]) for j in range(a, b, 2)]
    return sorted(idx(evens) + idx(odds))


# the 36 latest decisions per case: (even indices [from, to), odd indices [from, to)); even = a
# +20 mV previous input, odd = -20 mV; index 0 is the grid's first (lowest) point, 43 its last
TOUCH = {"low-first-point": ((0, 37), (3, 36)), "low-second-sign": ((2, 37), (1, 36)),
         "high-last-even": ((6, 43), (7, 40)), "high-last-point": ((6, 41), (9, 44)),
         "split": (((2, 15), (20, 41)), (3, 38))}
INSIDE = {"just-inside-low": ((2, 37), (3, 38)), "just-inside-high": ((6, 41), (7, 42))}


@pytest.mark.parametrize("case", list(TOUCH), ids=list(TOUCH))
def test_count_window_touching_the_grid_is_refused(case):
    """The unresolved window (the 36 latest decisions) reaching the grid's first or last point
    after either previous sign, or split in two runs: count_reduce flags it (inside False)."""
    slow = _slow(*TOUCH[case])
    assert len(slow) == X.K_HI
    c = X.count_reduce(_count_sim(slow)[0], "typ")
    assert c["inside"] is False, case


@pytest.mark.parametrize("case", list(INSIDE), ids=list(INSIDE))
def test_count_window_just_inside_passes(case):
    """One decided point left at the end on each side of each previous sign: inside; the counted
    tau is the law's (30 ps) and every decision time comes back."""
    slow = _slow(*INSIDE[case])
    assert len(slow) == X.K_HI
    sim, td = _count_sim(slow)
    c = X.count_reduce(sim, "typ")
    assert c["inside"] is True, case
    assert c["tau"] == pytest.approx(30e-12, rel=1e-3, abs=0) and c["n_end"] == 0 and c["k_lo"] == X.K_LO
    assert np.allclose(c["t_dec"], td, atol=0.05e-12)
    g = X.grid("typ")
    assert c["threshold"] == pytest.approx((g["u"][min(slow)] + g["u"][max(slow)]) / 2, abs=1e-12)


def test_count_garbled_inputs():
    """A missing copy's vector, no rising clock edge in the second period, a run ending before the
    evaluation phase does: one line naming meta.dat."""
    slow = _slow(*INSIDE["just-inside-low"])
    for kw, what in ((dict(drop="v(x7.ln)"), r"no vector v\(x7\.ln\)"), (dict(clk=False), "no rising CLK edge"),
                     (dict(tstop=1.8 * T), "truncated")):
        with pytest.raises(SimError, match=what) as e:
            X.count_reduce(_count_sim(slow, **kw)[0], "typ")
        assert "meta.dat" in one_line(e)


def test_count_undecided_is_not_measured():
    """Every copy still undecided at T/2: no counted tau, p_meta from the count nan, and the p_meta
    and tau pairs never agree (no crash, no number)."""
    slow = _slow(*INSIDE["just-inside-low"])
    sim, _ = _count_sim(slow)
    for j in range(X.GRIDS["typ"]["n"]):                 # freeze every copy near the metastable point
        d = sim.files["meta"]
        d[f"v(x{j}.lp)"] = np.full_like(d["time"], 0.6 + 1e-4)
        d[f"v(x{j}.ln)"] = np.full_like(d["time"], 0.6 - 1e-4)
    c = X.count_reduce(sim, "typ")
    assert c["n_end"] == X.GRIDS["typ"]["n"] and math.isnan(c["tau"])
    assert math.isnan(X.p_meta_count(c)["p_meta"])
    ps = X.pairs(dict(p_meta=1e-10, tau=3e-11), c, "typ")
    assert ps and not any(p.ok for p in ps if p.figure in ("p_meta", "p_meta.tau"))
