"""The flash converter adc_b6's gates (ixla.blocks.adc): each fails with one line naming its input
when the input is missing, cut short or garbled, and never reports a number from an undecided
search.

  static search   static_reduce on tran_adc_static's output (the committed real outputs at typ
                  and ff_hot, tests/cases/gates_adc/, and synthetic ones on the search's grid): a
                  transition whose bisection ended at its bracket's edge is undecided, its level
                  and the DNL, INL and missing-code figures that depend on it are not measured
                  (None) and the table judges them FAIL; one bisection step inside the edge is
                  decided (the just-past case)
  summaries       every worst/least/greatest value the converter reports, on unequal inputs in
                  both orders (a min taken for a max fails a test): DNL and INL over the codes,
                  SFDR's largest spur, the largest trim code, the slower regeneration tau, the
                  latency with the fewest wrong codes, the yield model's per-sample maxima; a
                  figure missing at a corner is an error, one not measured reads so
  cross-checks    a figure the primary did not measure is a failing pair, never one left out; the
                  clock edges' interpolation on a coarse grid (rising_edges)
  datasheets      docs/adc_datasheet.md held against a results document (stale_at: the figures at
                  the corners CI runs, as printed) and against the tracked inputs (inputs_stale);
                  docs/adc_comparator.md's generated parts against the comparator's committed
                  record (converter.yaml comp_record) and its generator's own tables."""
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ixla import ROOT
from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import crosscheck_dynamic as XD
from ixla.blocks.adc import crosscheck_static as XS
from ixla.blocks.adc import datasheet as A
from ixla.check import datasheet as ds
from ixla.check import spec as spec_mod
from ixla.check.table import evaluate, format_table
from ixla.errors import UsageError
from ixla.sim.ngspice import Sim, SimError
from gate_helpers import one_line

CASES = Path(__file__).parent / "cases" / "gates_adc"
B = 6
N = 2 ** B - 1
Q = ab.lsb(B)
NBIS = ab.FORMS["short"]["nbis"]             # 4: the short form's transition bisections
STEP = Q / 2 ** NBIS                         # the final bracket's width (target +- 1/2 LSB, halved NBIS times)
NRAW, RSPAN = 7, 12 * Q                      # static_call's untrimmed search
STATIC = ("dnl_max_lsb", "inl_max_lsb", "missing_codes", "fs_msps", "resolution_bit")
ROWS = {"dnl": "dnl_max_lsb", "inl": "inl_max_lsb", "missing_codes": "missing_codes", "sample_rate": "fs_msps"}


# ---------------------------------------------------------------- the static search's output
def print_table(cols: dict) -> str:
    """An ngspice `print a b c > file` table (6 significant digits) of the columns cols."""
    names = list(cols)
    n = len(cols[names[0]])
    head = ("                    Constant values\n                    constants  Thu Jan  1 00:00:01 UTC 1970\n"
            + "-" * 80 + "\nIndex   " + "".join(f"{c:<16s}" for c in names) + "\n" + "-" * 80 + "\n")
    return head + "".join(f"{i}\t" + "".join(f"{cols[c][i]:.5e}\t" for c in names) + "\n" for i in range(n))


def search(j=None, raw_i=None) -> dict:
    """A static search's columns: target = 0.65 x ideal (the compressed gain); transition k's last
    bracket the j[k]-th of the 2^NBIS steps of target +- 1/2 LSB (0: the low edge, 15: the high
    edge; default 7); raw the raw_i[k]-th middle of NRAW halvings of ideal +- 12 LSB (default:
    the one nearest the target)."""
    ideal = np.array([ab.ideal_threshold(B, k) for k in range(1, N + 1)])
    target = 0.65 * ideal
    j = np.full(N, 7) if j is None else np.asarray(j)
    lo = target - Q / 2 + j * STEP
    rstep = 2 * RSPAN / 2 ** NRAW
    ri = np.rint((target - (ideal - RSPAN)) / rstep - 0.5) if raw_i is None else np.asarray(raw_i)
    return {"code": np.zeros(N), "lo": lo, "hi": lo + STEP, "target": target,
            "raw": ideal - RSPAN + (ri + 0.5) * rstep}


def run_of(tmp_path: Path, static: str | None, power: str | None = None) -> Sim:
    """A finished tran_adc_static run in tmp_path that wrote static.txt and power.dat (None: not)."""
    (tmp_path / "tran_adc_static.cir").write_text("* tran_adc_static\n.end\n")
    for name, text in (("static.txt", static), ("power.dat", (CASES / "static_typ" / "power.dat").read_text()
                                                 if power is None else power)):
        if text is not False and text is not None:
            (tmp_path / name).write_text(text)
    return Sim(tmp_path / "tran_adc_static.cir", "")


def committed(corner: str) -> Sim:
    return Sim(CASES / f"static_{corner}" / "tran_adc_static.cir", "")


def reduce(sim, **kw):
    return ab.static_reduce(sim, B, ab.corner_of("typ")["vdd"], nbis=kw.pop("nbis", NBIS), **kw)


def judged(figs: dict, corner: str = "ff_hot") -> dict:
    """The table's checks of the static rows at one corner of the schematic view."""
    rows = evaluate(spec_mod.load("adc"), {"schematic": {corner: figs}})
    return {x["row"]: x for x in rows if x["corner"] == corner and x["view"] == "schematic" and x["row"] in ROWS}


def test_committed_typ_run_is_decided():
    """typ (every transition inside its bracket): the figures docs/adc_datasheet.md prints."""
    s = reduce(committed("typ"))
    assert s["at_bracket_edge"] == 0 and s["undecided"] == {"low": [], "high": []} and s["nraw"] == NRAW
    assert None not in s["thresholds"] and s["thresholds"] == s["search_levels"]
    assert f"{s['dnl_max_lsb']:.4g}" == "0.3819" and f"{s['inl_max_lsb']:.4g}" == "0.2619" and s["missing_codes"] == 0
    f = ab.static_figures(s, 500e6)
    assert f["fs_msps"] == 500.0 and f["resolution_bit"] == 6.0 and f["not_measured"] == {}
    assert all(x["pass"] for x in judged(f, "typ").values())


def test_committed_ff_hot_run_has_undecided_transitions():
    """ff_hot: 7 transitions ended at their bracket's edge (3 low, 4 high; the print's 6 digits
    hid 3 of them from a 0.1 uV test): their levels, DNL, INL, missing codes, sample rate and
    resolution are not measured, each with the reason, and the table judges them FAIL (the
    clipped levels would have given DNL 1.508 and 2 missing codes, a number from nothing)."""
    s = reduce(committed("ff_hot"))
    assert s["undecided"] == {"low": [5, 11, 52], "high": [10, 53, 55, 58]} and s["at_bracket_edge"] == 7
    assert [k + 1 for k, x in enumerate(s["thresholds"]) if x is None] == [5, 10, 11, 52, 53, 55, 58]
    assert f"{ab.linearity(s['search_levels'])['dnl_max_lsb']:.4g}" == "1.508"      # what was reported
    f = ab.static_figures(s, 500e6)
    assert all(f[k] is None for k in STATIC)
    for k in STATIC:
        assert "5, 11, 52 at -0.5 LSB" in f["not_measured"][k] and "10, 53, 55, 58 at +0.5 LSB" in f["not_measured"][k]
    rows = judged(f)
    assert all(x["value"] is None and not x["pass"] for x in rows.values()), rows
    assert all(re.search(r" missing .* FAIL", line) for line in format_table(list(rows.values())).splitlines()[2:-1])


def test_all_decided_gives_numbers(tmp_path):
    """Every transition inside its bracket (steps 1 .. 14 of 0 .. 15): the figures are
    linearity()'s of the brackets' middles."""
    j = np.random.default_rng(1).integers(1, 2 ** NBIS - 1, N)
    cols = search(j)
    s = reduce(run_of(tmp_path, print_table(cols)))
    r = ab.linearity((cols["lo"] + cols["hi"]) / 2, Q)
    assert s["at_bracket_edge"] == 0 and s["not_measured"] == {}
    for k in ("dnl_max_lsb", "inl_max_lsb", "missing_codes"):
        assert math.isclose(s[k], r[k], rel_tol=1e-4, abs_tol=1e-4), k
    assert ab.static_figures(s, 500e6)["fs_msps"] == (500.0 if r["missing_codes"] == 0 else 0.0)


@pytest.mark.parametrize("edge_lo, edge_hi, undecided", [(0, 2 ** NBIS - 1, True), (1, 2 ** NBIS - 2, False)])
def test_one_transition_at_each_edge(tmp_path, edge_lo, edge_hi, undecided):
    """Transition 20 at the low edge and 40 at the high edge: not measured, the DNL of the codes
    they bound and the INL at them None, every other code's a number, the maxima and the
    missing-code count None, the table's checks FAIL with the reason.  One bisection step inside
    each edge (the just-past case): decided, numbers."""
    j = np.full(N, 7)
    j[19], j[39] = edge_lo, edge_hi
    s = reduce(run_of(tmp_path, print_table(search(j))))
    if not undecided:
        assert s["at_bracket_edge"] == 0 and None not in s["thresholds"] and s["dnl_max_lsb"] > 0
        assert all(x["pass"] or x["value"] is not None for x in judged(ab.static_figures(s, 500e6)).values())
        return
    assert s["undecided"] == {"low": [20], "high": [40]}
    assert [i for i, x in enumerate(s["dnl"]) if x is None] == [18, 19, 38, 39]      # widths k-1..k, k..k+1
    assert [i for i, x in enumerate(s["inl"]) if x is None] == [19, 39]
    assert s["dnl_max_lsb"] is None and s["inl_max_lsb"] is None and s["missing_codes"] is None
    assert s["gain_error"] is not None                                            # the end points are decided
    f = ab.static_figures(s, 500e6)
    why = f["not_measured"]["dnl_max_lsb"]
    assert "\n" not in why and "20 at -0.5 LSB" in why and "40 at +0.5 LSB" in why
    assert all(x["value"] is None and not x["pass"] for x in judged(f).values())


def test_an_end_point_undecided_leaves_no_code_measured(tmp_path):
    """Transition 1 at its bracket's low edge: the endpoint fit has no end, so no DNL, INL or gain
    error is measured."""
    j = np.full(N, 7)
    j[0] = 0
    s = reduce(run_of(tmp_path, print_table(search(j))))
    assert all(x is None for x in s["dnl"] + s["inl"]) and s["gain_error"] is None and s["lsb_fit"] is None


def test_raw_search_edge(tmp_path):
    """The untrimmed search (raw_*): a raw level at its bracket's edge is undecided, the raw
    figures not measured; the trimmed transfer's figures stay (measured on its own brackets);
    one step inside the edge: numbers."""
    base = search()
    rstep = 2 * RSPAN / 2 ** NRAW
    ri = np.rint((base["raw"] - (np.array([ab.ideal_threshold(B, k) for k in range(1, N + 1)]) - RSPAN)) / rstep - 0.5)
    for i, und in ((0, True), (1, False)):
        r2 = ri.copy()
        r2[30] = i
        d = tmp_path / str(i)
        d.mkdir()
        s = reduce(run_of(d, print_table(search(raw_i=r2))))
        assert s["dnl_max_lsb"] is not None and s["nraw"] == NRAW
        assert (s["raw_dnl_max_lsb"] is None and s["raw_missing"] is None) == und
        assert (s["raw_undecided"] == [31]) == und
        assert ("31 at -12 LSB, untrimmed" in s["not_measured"].get("raw_dnl_max_lsb", "")) == und


def _cut(text: str, n: int) -> str:
    return "\n".join(text.splitlines()[:n]) + "\n"


GARBLE = {
    "rows cut": (lambda t: _cut(t, 60), ["55 transitions, adc_b6 has 63"]),
    "line cut": (lambda t: t[: t.index("\n30\t") + 30], ["values under 5 columns"]),
    "word": (lambda t: t.replace("\n12\t", "\n12\tx", 1), ["line", "not a number"]),
    "index": (lambda t: t.replace("\n12\t", "\n13\t", 1), ["index 13 where 12 comes next"]),
    "column": (lambda t: t.replace(" raw ", "  rw ", 1), ["no column raw"]),
    "nan": (lambda t: re.sub(r"(\n20\t\S+\t)\S+", r"\1nan", t, count=1), ["not finite"]),
    "digit": (lambda t: re.sub(r"(\n20\t\S+\t-?\d\.\d)\d", r"\g<1>9", t, count=1), ["transition 21", "bisection"]),
    "code": (lambda t: re.sub(r"\n20\t\S+", "\n20\t2.50000e+00", t, count=1), ["trim code"]),
    "no table": (lambda t: "ngspice printed nothing\n", ["no table"]),
}


@pytest.mark.parametrize("how", sorted(GARBLE))
def test_garbled_static_txt_is_one_line(tmp_path, how):
    change, words = GARBLE[how]
    text = change((CASES / "static_typ" / "static.txt").read_text())
    with pytest.raises(RuntimeError) as e:
        reduce(run_of(tmp_path, text))
    one_line(e, str(tmp_path / "static.txt"), *words)


def _nan_in_last_row(text: str, col: int) -> str:
    head, last = text.rstrip("\n").rsplit("\n", 1)
    w = last.split()
    w[col] = "nan"
    return head + "\n " + "  ".join(w) + "\n"


def test_missing_or_garbled_power_dat_is_one_line(tmp_path):
    """No static.txt, no power.dat, a vector missing, a power phase shorter than a clock period,
    a current NaN: one line naming the file."""
    static = (CASES / "static_typ" / "static.txt").read_text()
    power = (CASES / "static_typ" / "power.dat").read_text()
    with pytest.raises(SimError) as e:
        reduce(run_of(tmp_path, None))
    one_line(e, "static.txt")
    for text, words in ((False, ["power.dat"]), (power.replace(" irp ", " irx ", 1), ["no vector irp"]),
                        (_cut(power, 40), ["clock period"]), (_nan_in_last_row(power, 2), ["power.dat", "nan"])):
        d = tmp_path / str(len(list(tmp_path.iterdir())))
        d.mkdir()
        with pytest.raises((RuntimeError, SimError)) as e:
            reduce(run_of(d, static, text))
        one_line(e, *words)


def test_search_of_other_bisection_count_is_refused():
    """The brackets hold the search's step: reduced as 5 bisections, the 4-bisection run is an
    error, not a transition at half the width."""
    with pytest.raises(RuntimeError) as e:
        reduce(committed("typ"), nbis=5)
    one_line(e, "5 bisection(s)")
    with pytest.raises(RuntimeError) as e:
        reduce(committed("typ"), nraw=6)
    one_line(e, "raw levels are not those of 6 bisection(s)")


def test_print_table_joins_a_split_print():
    """ngspice splits a print wider than its width into tables of a few columns, each with its own
    Index: the columns are joined; tables of different lengths are an error."""
    text = (CASES / "split_print.txt").read_text()
    t = ab._print_table(text, "split_print.txt")
    assert sorted(t) == [f"d{i}" for i in range(9)] and all(np.array_equal(t[k], np.arange(5.0)) for k in t)
    bad = text[: text.rindex("\n4\t")] + "\n"
    with pytest.raises(RuntimeError) as e:
        ab._print_table(bad, "split_print.txt")
    one_line(e, "split_print.txt", "4 rows beside one of 5")


def test_sine_decisions_cut_or_garbled_are_one_line(tmp_path):
    """sine.txt (the per-(sample, slice) decisions of the sines): read whole, the simulated pairs
    replace the sign rule's decisions; a table cut short or a column missing is one line naming
    the file."""
    th = [ab.ideal_threshold(B, k) * 0.65 for k in range(1, N + 1)]
    plan = ab.sine_plan(B, 64, 31, th, margin_lsb=2.0)
    cols = {f"d{s}": np.zeros(N) for s in range(plan["nsteps"])}     # every simulated pair decides 0
    (tmp_path / "tran_adc_sine.cir").write_text("* tran_adc_sine\n.end\n")
    sim = Sim(tmp_path / "tran_adc_sine.cir", "")
    (tmp_path / "sine.txt").write_text(print_table(cols))
    codes = ab.sine_codes(sim, B, plan, th)
    ref = ab.sine_codes(sim, B, dict(plan, nsteps=0), th)            # the sign rule alone
    assert np.all(codes <= ref) and np.any(codes < ref)
    for text, words in ((_cut(print_table(cols), 40), ["sine.txt", "35 slices"]),
                        (print_table({k: v for k, v in cols.items() if k != "d1"}), ["sine.txt", "no d1"])):
        (tmp_path / "sine.txt").write_text(text)
        with pytest.raises(RuntimeError) as e:
            ab.sine_codes(sim, B, plan, th)
        one_line(e, *words)


# ---------------------------------------------------------------- worst / least / greatest, both orders
def _levels(dnl_at: dict) -> np.ndarray:
    """Levels 1 LSB apart but for the given code widths (code index: width - 1)."""
    w = np.ones(N - 1)
    for i, d in dnl_at.items():
        w[i] += d
    return np.concatenate([[0.0], np.cumsum(w)])


@pytest.mark.parametrize("widths, dnl, inl", [
    ({10: 0.6, 11: -0.2, 12: -0.4}, 0.6, 0.6), ({10: -0.4, 11: -0.2, 12: 0.6}, 0.6, 0.6),
    ({30: -0.7, 31: 0.3, 32: 0.4}, 0.7, 0.7), ({30: 0.4, 31: 0.3, 32: -0.7}, 0.7, 0.7)])
def test_linearity_worst_code_in_both_orders(widths, dnl, inl):
    r = ab.linearity(_levels(widths))
    assert math.isclose(r["dnl_max_lsb"], dnl, abs_tol=1e-12) and math.isclose(r["inl_max_lsb"], inl, abs_tol=1e-12)


@pytest.mark.parametrize("widths, ok", [({20: -0.35, 21: 0.6, 22: -0.25}, False),
                                        ({20: -0.25, 21: 0.6, 22: -0.35}, False),
                                        ({20: 0.3, 21: 0.3, 22: -0.3, 23: -0.3}, False),
                                        ({20: -0.3, 21: -0.3, 22: 0.3, 23: 0.3}, False),
                                        ({20: 0.4, 21: -0.4}, True)])
def test_yield_model_per_sample_maxima_in_both_orders(widths, ok):
    """No spread: every sample is the nominal transfer, so the yield is 100 % or 0 % by its worst
    code's DNL (first two, 0.6) or worst level's INL (next two, 0.6), in both orders."""
    y = ab.yield_model(_levels(widths) * Q, B, 0.0, 0.0, Q / 8, [0] * N, n=50)
    assert y["yield_pct"] == (100.0 if ok else 0.0)


@pytest.mark.parametrize("spurs", [((5, 0.01), (9, 0.03)), ((5, 0.03), (9, 0.01))])
def test_sfdr_is_against_the_largest_spur_in_both_orders(spurs):
    n, m = 64, 3
    i = np.arange(n)
    x = 31.5 + 30 * np.sin(2 * np.pi * m * i / n) + sum(a * 30 * np.sin(2 * np.pi * k * i / n) for k, a in spurs)
    r = ab.spectrum_metrics(x, B, m)
    assert math.isclose(r["sfdr_dbc"], -20 * math.log10(0.03), abs_tol=1e-6)


def test_largest_trim_code_in_both_orders():
    assert A.max_trim([3, -23, 10]) == 23 == A.max_trim([10, -23, 3]) == A.max_trim([-3, 23, -10])
    for bad in ([], [3, None], [3, 2.5]):
        with pytest.raises(UsageError) as e:
            A.max_trim(bad, "results x.json: corner typ")
        one_line(e, "corner typ", "trim codes")


@pytest.mark.parametrize("tau, tau_in", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_p_meta_takes_the_slower_tau_in_both_orders(tau, tau_in):
    d = {"tau": tau, "tau_in": tau_in, "dv_meta": 1e-6, "p_meta": 1e-3}
    r = ab.p_meta_of(d)
    T = 1 / ab.conditions()["fs"]
    assert r["tau"] == 40e-12
    assert math.isclose(r["p_meta"], 2 * 1e-6 * math.exp(-(T / 2 - r["t_su"]) / 40e-12) / Q, rel_tol=1e-12)


class _Digital:
    """tran_adc_digital's record: D shows code list entry e - lat before edge e (0 before)."""
    def __init__(self, codes, lat, vdd=1.2):
        T = 1 / ab.conditions()["fs"]
        t = np.linspace(0, (len(codes) + 0.5) * T, 40 * len(codes) + 1)
        e = np.clip(np.floor(t / T + 0.5).astype(int), 0, len(codes) - 1)      # the edge D is read before
        shown = np.array([codes[k - lat] if k >= lat else 0 for k in e])
        self.d = {"time": t, **{f"v(d{j})": ((shown >> j) & 1) * vdd for j in range(B)}}
        self.deck = "digital"

    def data(self, _):
        return self.d


@pytest.mark.parametrize("lat", [1, 2, 3])
def test_latency_with_the_fewest_wrong_codes(lat):
    """The latency whose code list matches best (none wrong), whichever the true one: a min taken
    for a max gives another latency."""
    codes = [5, 60, 17, 33, 2, 41, 9, 50, 21, 42, 12, 63]
    assert ab.latency_of(_Digital(codes, lat), B, codes, 1.2) == (lat, 0)


def test_static_figures_of_a_decided_missing_code():
    """Every transition decided, one code of width <= 0: 1 missing code, sample rate 0 (the
    transitions were found: a measured failure), 63 codes."""
    th = list(_levels({40: -1.0}) * Q)
    s = dict(ab.linearity(th, Q), thresholds=th, at_bracket_edge=0, not_measured={})
    f = ab.static_figures(s, 500e6)
    assert f["missing_codes"] == 1 and f["fs_msps"] == 0.0 and math.isclose(f["resolution_bit"], math.log2(63))


# ---------------------------------------------------------------- the cross-checks' consumers
def test_static_pairs_fail_a_figure_not_measured():
    """A primary figure not measured (None) is a failing pair, not one left out."""
    prim = {"dnl_max_lsb": None, "inl_max_lsb": 0.3, "missing_codes": None, "fs_msps": None}
    second = {"dnl_max_lsb": 0.4, "inl_max_lsb": 0.31, "missing_codes": 0, "fs_msps": 500.0}
    pairs = XS.pairs({"corners": {}}, second, "ff_hot", primary=prim, method="reducer")
    assert {p.figure for p in pairs} == set(prim)
    assert {p.figure for p in pairs if not p.ok} == {"dnl_max_lsb", "missing_codes", "fs_msps"}
    assert not XD._pair("lin_yield_pct", "typ", None, 80.0, "enob").ok


def test_ramp_histogram_stops_on_an_undecided_level():
    th = [0.01 * k for k in range(N)]
    th[4] = None
    doc = {"b": B, "detail": {"ff_hot": {"thresholds": th, "codes": [0] * N}}}
    out = XS.measure(doc, ["ff_hot"], strict=False, netlist=("n.spice", "c", "l"))
    assert "level(s) [5] are undecided" in out["ff_hot"]["error"]
    with pytest.raises(RuntimeError) as e:
        XS.measure(doc, ["ff_hot"], strict=True, netlist=("n.spice", "c", "l"))
    one_line(e, "ff_hot", "undecided")


def test_rising_edges_on_a_coarse_grid():
    """Crossings at known times between the samples of a 100 ps grid (a 0.5 ns edge, linear
    across each crossing): found to 1 fs, each inside its own interval (interpolated from the
    sample below the level up), not a fraction of a step to the other side; falling edges are
    not rising; a crossing on a sample is that sample."""
    dt, vdd, tr = 100e-12, 1.2, 0.5e-9
    t = np.arange(0, 12e-9 + dt / 2, dt)
    rise = [1.234e-9, 4.171e-9, 7.0e-9, 9.4589e-9]
    fall = [2.71e-9, 5.5e-9, 8.2e-9]
    v = np.zeros_like(t)
    for a, b_ in zip(rise, fall + [1.0]):
        v += np.clip((t - a) / tr + 0.5, 0, 1) - np.clip((t - b_) / tr + 0.5, 0, 1)
    v *= vdd
    e = XD.rising_edges(t, v, vdd / 2)
    assert len(e) == len(rise)
    assert np.all(np.abs(e - np.array(rise)) < 1e-15), (e - np.array(rise)) / dt


# ---------------------------------------------------------------- docs/adc_datasheet.md
def _ci() -> dict:
    return json.loads((CASES / "adc_sch_ci.json").read_text())


def _committed() -> str:
    return ds.path_of("adc").read_text()


def test_datasheet_held_against_results_that_print_as_it():
    """Results that print as the committed datasheet at typ and ff_hot: nothing to report."""
    assert A.stale_at(_committed(), _ci(), ["typ", "ff_hot"]) == []


@pytest.mark.parametrize("change, words", [
    (lambda r: r["corners"]["typ"].update(p_meta=1.8e-20), ["metastability error rate: typ (sch)", "p_meta"]),
    (lambda r: r["corners"]["typ"].update(dnl_max_lsb=0.41), ["DNL: typ (sch) '0.3819', these results '0.41'", "typ: DNL"]),
    (lambda r: r["corners"]["ff_hot"].update(power_w=0.0231), ["power: ff_hot 23.1 is worse", "ff_hot: P total"]),
    (lambda r: r["corners"]["typ"].update(dnl_max_lsb=None), ["DNL: typ (sch) '0.3819', these results '—'",
                                                              "'not measured'"]),
    (lambda r: r["detail"]["typ"].update(codes=[24] + [0] * 62), ["typ: max trim code '23', these results '24'"]),
    (lambda r: r["corners"]["typ"].update(lin_yield_pct=96.0), ["lin_yield (schematic, typ) passes"]),
])
def test_datasheet_with_one_figure_changed_is_stale(change, words):
    """One figure of the results changed (the metastability column as it went stale, a DNL, a
    power beyond the printed worst, a figure not measured, a trim code, a check that now
    passes): each is named."""
    raw = _ci()
    change(raw)
    why = A.stale_at(_committed(), raw, ["typ", "ff_hot"])
    text = "\n".join(why)
    assert why and all("\n" not in w for w in why)
    for w in words:
        assert w in text, text


@pytest.mark.parametrize("garble, words", [
    (lambda t: re.sub(r"^## Converter figures per corner.*?(?=^## )", "", t, flags=re.M | re.S),
     ["no section 'Converter figures per corner (schematic, short form)'"]),
    (lambda t: re.sub(r"^## Specification.*?(?=^## )", "", t, flags=re.M | re.S), ["no section 'Specification'"]),
    (lambda t: t.replace("| typ | 0.382 | 0.262 | -35.3 % | 23 |", "| typ | 0.382 | -35.3 % | 23 |"),
     ["typ: 10 cells, 11 expected"]),
    (lambda t: t.replace("| ENOB near fs/2 | SFDR near fs/2 |", "| ENOB | SFDR near fs/2 |"), ["header"]),
    (lambda t: t.replace("| ff_hot | not measured |", "| ff_hot | not measured |\n| ff_hot | not measured |"),
     ["2 rows of corner ff_hot"]),
    (lambda t: t.replace("| 0.3819 | 0.6073 (ff_cold) |", "| 0.3819 | 0.6073 ff_cold |"), ["does not parse"]),
])
def test_datasheet_garbled_is_stale(garble, words):
    """A section removed, a column garbled (a cell dropped, a header renamed, a row twice, a worst
    cell without its corner): each is named."""
    text = _committed()
    bad = garble(text)
    assert bad != text
    why = A.stale_at(bad, _ci(), ["typ", "ff_hot"])
    assert why and all("\n" not in w for w in why)
    why = "\n".join(why)
    for w in words:
        assert w in why, why


def test_datasheet_is_its_tracked_inputs():
    """The committed datasheet is what the generator writes from the tracked inputs alone, where
    they decide it: title, corners, the specification's row, condition, limit and brief columns,
    the count of checks, the failing checks against the unmet list (the pinout: next test)."""
    assert A.inputs_stale(_committed()) == []


def test_datasheet_pinout_is_the_netlists(tmp_path, monkeypatch):
    """The Pinout section is the generic section's on adc_b6's netlist as the converter writes it."""
    from ixla.blocks.adc import converter as C
    cell = C.cell_name(B)
    (tmp_path / "cells" / cell).mkdir(parents=True)
    (tmp_path / "cells" / cell / f"{cell}.spice").write_text(C.spice(B))
    monkeypatch.setattr(ds, "BUILD", tmp_path)
    ctx = ds.Context(spec_mod.load("adc"), [], {}, tmp_path, cell, tmp_path / "img")
    assert "\n".join(ds.pinout(ctx)).strip() == "## Pinout\n\n" + A.sections(_committed())["Pinout"].strip()


@pytest.mark.parametrize("garble, words", [
    (lambda t: t.replace("# adc_b6: 6-bit flash ADC", "# adc_b6: 6 bit flash ADC"), ["no title line"]),
    (lambda t: t.replace("**typ**: mos_tt/res_typ/cap_typ, 27 °C", "**typ**: mos_tt/res_typ/cap_typ, 25 °C"),
     ["corners line"]),
    (lambda t: t.replace("| ≤ 0.5 LSB | ≤ 0.5 LSB | 0.3819", "| ≤ 0.6 LSB | ≤ 0.5 LSB | 0.3819"),
     ["no row 'DNL'"]),
    (lambda t: t.replace("55 of 113 row/corner/view", "56 of 113 row/corner/view"), ["count of checks"]),
    (lambda t: t.replace("power (schematic, ff_hot), ", ""), ["power (schematic, ff_hot) is in the unmet list"]),
    (lambda t: t.replace("p_meta (extracted, sf), p_meta (extracted, fs)**",
                         "p_meta (extracted, sf), p_meta (lna, fs)**"),
     ["'Incomplete' line"]),
])
def test_datasheet_edited_against_its_inputs(garble, words):
    """A hand edit of what the tracked inputs decide is named."""
    text = _committed()
    bad = garble(text)
    assert bad != text
    why = A.inputs_stale(bad)
    assert why and all("\n" not in w for w in why)
    why = "\n".join(why)
    for w in words:
        assert w in why, why


def test_datasheet_against_an_unmet_list_it_does_not_show():
    from ixla.check import unmet
    extra = dict(unmet.load()[0], block="adc", row="cin", corner="typ", view="schematic")
    why = A.inputs_stale(_committed(), unmet_entries=unmet.load() + [extra])
    assert why == ["Specification: cin (schematic, typ) is in the unmet list and passes there"]


def test_converter_row_not_measured_and_missing():
    raw = _ci()
    f, d = raw["corners"]["ff_hot"], raw["detail"]["ff_hot"]
    row = A.corner_row("ff_hot", dict(f, dnl_max_lsb=None, inl_max_lsb=None), d)
    assert row.startswith("| ff_hot | not measured | not measured | -37.2 % |")
    for fig, src in (("enob_nyq_bit", f), ("nyq", d)):
        bad = {k: v for k, v in src.items() if k != fig}
        with pytest.raises(UsageError) as e:
            A.corner_row("ff_hot", bad if src is f else f, bad if src is d else d, "results x/adc_sch.json")
        one_line(e, "results x/adc_sch.json: corner ff_hot", fig)


# ---------------------------------------------------------------- docs/adc_comparator.md
def comparator_doc_stale(text: str) -> list[str]:
    """Why the generated parts of docs/adc_comparator.md (between its markers) are not what
    comp_benches.write_doc writes, where the committed inputs decide it: the results header's
    form; the worst-case table's rows, notes and limits and the per-corner and Monte Carlo
    tables' headers as the generator writes them; the per-corner tau and P_meta and the worst
    tau and P_meta from converter.yaml's comp_record (comp_benches' long form reduced); the
    typical Monte Carlo row's runs and sigmas from the record; the 'unmet' part from the
    worst-case table by write_doc's rule."""
    from ixla.blocks.adc import comp_benches as cb
    from ixla.blocks.adc import comparator as comp
    from ixla.blocks.adc import converter as C
    rec = C.design()["comp_record"]
    why, part = [], {}
    for name in ("results", "unmet"):
        a, b_ = f"<!-- {name} -->", f"<!-- /{name} -->"
        if text.count(a) != 1 or text.count(b_) != 1 or text.index(a) > text.index(b_):
            why.append(f"markers {a} ... {b_} not there once, in order")
            continue
        part[name] = text[text.index(a) + len(a): text.index(b_)]
    if "results" not in part:
        return why
    res = part["results"]
    m = re.match(r"\nGenerated by `python -m ixla\.blocks\.adc\.comp_benches doc` "
                 r"from `build/results/adc_comp_(\w+)\.json` "
                 r"\((\d+) corners; (\d+) decks, every one finished\)\.\n\nWorst case over the corners:\n\n", res)
    if not m:
        return why + ["the results part does not start with the header write_doc writes"]
    form = m.group(1)
    mc0 = dict(sigma_raw=0.01, sigma_trim=1e-3, code_range_sigma=5.0, yield_trim=1.0, shapiro_p_raw=0.5,
               shapiro_p_trim=0.5)
    empty = dict(lsb=cb.lsb(), conditions=cb.conditions(), mc={"x": mc0}, corners={},
                 cell=comp.cell_name(comp.design()), form=form)
    gen_sum = cb.summary_md(empty)[0].splitlines()
    gen_rep = cb.report_md(dict(empty, mc={})).splitlines()
    lines = res[m.end():].splitlines()
    summ = lines[: lines.index("")] if "" in lines else lines
    if summ[:2] != gen_sum[:2] or len(summ) != len(gen_sum):
        return why + ["the worst-case table's header or its number of rows is not the generator's"]
    worst = {}
    for got, gen in zip(summ[2:], gen_sum[2:]):
        g, e = got.split(" | "), gen.split(" | ")
        if len(g) != 5 or g[0] != e[0] or g[3] != e[3]:
            why.append(f"worst-case row {got[:60]!r}: figure or limit not the generator's ({gen[:60]!r})")
        worst[e[0].lstrip("| ")] = g
    dec = rec["decision"]
    for label, get, fmt in (("regeneration τ", "tau", lambda v: f"{v * 1e12:.3g} ps"),
                            ("metastability error rate at 500 MS/s", "p_meta", lambda v: f"{v:.3g} per sample")):
        k = max(dec, key=lambda c: dec[c][get])
        g = worst.get(label)
        if g is None or g[1] != fmt(dec[k][get]) or g[2] != k:
            why.append(f"worst {label}: {g and g[1:3]}, the record: {fmt(dec[k][get])} at {k}")
    i = lines.index("Every corner:") if "Every corner:" in lines else None
    if i is None or lines[i + 2] != gen_rep[0] or lines[i + 4: i + 6] != gen_rep[2:4]:
        return why + ["the per-corner table's lead line or header is not the generator's"]
    rows = {}
    for x in lines[i + 6:]:
        if not x.startswith("| "):
            break
        rows[x.split(" | ")[0][2:]] = x.split(" | ")
    if set(rows) != set(dec):
        why.append(f"per-corner rows {sorted(rows)}, the record's corners {sorted(dec)}")
    for k, d in dec.items():
        c = rows.get(k)
        if c and (c[5] != f"{d['tau'] * 1e12:.1f}" or c[6] != f"{d['p_meta']:.1e}"):
            why.append(f"{k}: tau {c[5]} ps, P_meta {c[6]}; the record: {d['tau'] * 1e12:.1f}, {d['p_meta']:.1e}")
    mc_head = [x for x in gen_rep if x.startswith("| Monte Carlo")]
    j = lines.index(mc_head[0]) if mc_head and mc_head[0] in lines else None
    if j is None:
        why.append("no Monte Carlo table under the generator's header")
    else:
        c = lines[j + 2].split(" | ")
        r = rec["mc"]
        if (c[1], c[2], c[5]) != (str(r["n"]), f"{r['sigma_raw'] * 1e3:.2f}", f"{r['sigma_trim'] * 1e3:.2f}"):
            why.append(f"Monte Carlo {c[0][2:]}: runs, sigma raw, sigma trimmed {c[1]}, {c[2]}, {c[5]}; the record: "
                       f"{r['n']}, {r['sigma_raw'] * 1e3:.2f}, {r['sigma_trim'] * 1e3:.2f}")
    if "unmet" in part:
        fails = []
        for label, g in worst.items():
            v, at, lim, met = g[1], g[2], g[3], g[4].rstrip(" |")
            if met == "**no**" or (lim != "–" and v == "–"):
                fails.append(f"- {label.split(' (')[0]}: {v} at {at} against {lim}")
        exp = "\nFigures of the long form outside their limits:\n\n" + ("\n".join(fails) if fails else "none") + "\n"
        if part["unmet"] != exp:
            why.append("the 'unmet' part is not the worst-case table's failing rows as write_doc lists them")
    return why


def test_comparator_doc_is_its_generators():
    """docs/adc_comparator.md's generated parts: as write_doc writes them from the committed
    comparator record (a hand edit of its results header made every main job rewrite it)."""
    assert comparator_doc_stale((ROOT / "docs" / "adc_comparator.md").read_text()) == []


@pytest.mark.parametrize("garble, words", [
    (lambda t: t.replace("(7 corners; 100 decks, every one finished).", "(7 corners; 100 decks, every one finished); "
                         "the decision columns re-reduced."), ["header write_doc writes"]),
    (lambda t: t.replace("| 29.5 | 7.4e-11 |", "| 29.5 | 1.8e-11 |"), ["mos_tt/27/1.2: tau 29.5 ps, P_meta 1.8e-11"]),
    (lambda t: t.replace("| regeneration τ | 111 ps |", "| regeneration τ | 112 ps |"), ["worst regeneration τ"]),
    (lambda t: t.replace("| 200 | 11.53 |", "| 200 | 11.35 |"), ["Monte Carlo mos_tt/27/1.2@+0.0000"]),
    (lambda t: t.replace("- power at fs: 306 µW at mos_ff/125/1.32 against ≤ 221 µW\n", ""), ["'unmet' part"]),
    (lambda t: t.replace("<!-- /unmet -->", ""), ["markers <!-- unmet -->"]),
    (lambda t: t.replace("| ≤ 1.2 mV | yes |", "| ≤ 1.5 mV | yes |"), ["figure or limit not the generator's"]),
])
def test_comparator_doc_edited_is_named(garble, words):
    text = (ROOT / "docs" / "adc_comparator.md").read_text()
    bad = garble(text)
    assert bad != text
    why = "\n".join(comparator_doc_stale(bad))
    for w in words:
        assert w in why, why
