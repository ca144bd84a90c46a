"""The checker's gates on a missing or garbled input (issue 40): the spec table and its recorded
worst corners (ixla.check.spec), the checker (ixla.check.table), the unmet list and its values
(ixla.check.unmet), the datasheets' freshness with their plots (ixla.check.datasheet) and the
cross-check pairs and their table (ixla.check.crosscheck).  Each input is removed, truncated or
garbled on a copy in the test's folder: the gate fails with one line naming the input, never a
pass, a zero or a skip; and each tolerance is planted just inside and just past, on each side."""
from __future__ import annotations

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ixla import ROOT
from ixla.check import crosscheck as xc
from ixla.check import datasheet as ds
from ixla.check import spec as spec_mod
from ixla.check import unmet
from ixla.check.table import evaluate, expected, format_table, load_results
from ixla.errors import UsageError
from faults import common as fc
from gate_helpers import one_line
from test_check import _all_pass_results
from test_gate_edges import figure, stored

IXLA = [sys.executable, "-m", "ixla"]
CASES = Path(__file__).parent / "cases" / "gates_check"


def _cli_one_line(r) -> str:
    assert r.returncode == 2, (r.returncode, r.stdout[-800:], r.stderr[-800:])
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    return lines[0]


# ---------------------------------------------------------------- the spec's recorded worst corners
def _spec_with_record(tmp_path, record_text: str | bytes | None) -> Path:
    """A copy of spec/lna.yaml whose pvt.worst names a record in tmp_path holding `record_text`
    (None: no record file)."""
    s = yaml.safe_load((spec_mod.SPEC / "lna.yaml").read_text())
    rec = tmp_path / "worst.yaml"
    s["pvt"]["worst"] = str(rec)
    p = tmp_path / "lna.yaml"
    p.write_text(yaml.safe_dump(s, allow_unicode=True))
    if isinstance(record_text, bytes):
        rec.write_bytes(record_text)
    elif record_text is not None:
        fc.write_damaged(rec, record_text, "a recorded worst-corner file, removed or garbled",
                         "the spec loader", "#")
    return p


GOOD = {"corner": "wfbt_125C_1.1V", "value": 15.1}


def _rec(rows) -> str:
    return yaml.safe_dump({"rows": rows})


@pytest.mark.parametrize("text, words", [
    (None, "worst.yaml: no such file: spec .* names it"),
    ("", "must hold the one key rows, got NoneType"),
    ("- gain_s21\n", "must hold the one key rows, got list"),
    (yaml.safe_dump({"rows": {"gain_s21": {"schematic": GOOD}}, "extra": 1}), r"must hold the one key rows, got \['extra'"),
    ("rows: {gain_s21: {schematic: {corner: wfbt_125C_1.1V, val", "YAML error: line"),   # truncated
    (_rec([]), "rows: must map row ids"),
    (_rec({}), "rows: must map row ids"),
    (_rec({"gain_s21": ["schematic"]}), "rows.gain_s21: must map views"),
    (_rec({"gain_s21": {}}), "rows.gain_s21: must map views"),
    (_rec({"gain": {"schematic": GOOD}}), "rows.gain: no such row"),
    (_rec({"gain_s21": {"post": GOOD}}), "rows.gain_s21.post: no such view"),
    (_rec({"gain_s21": {"schematic": "wfbt_125C_1.1V"}}), "rows.gain_s21.schematic: must be {corner, value}"),
    (_rec({"gain_s21": {"schematic": {"corner": "wfbt_150C_1.1V", "value": 15.1}}}), "not a corner of .* pvt matrix"),
    (_rec({"gain_s21": {"schematic": {"value": 15.1}}}), "corner: None is not a corner"),
    (_rec({"gain_s21": {"schematic": {"corner": "wfbt_125C_1.1V"}}}), "needs the keys corner, value"),
    (_rec({"gain_s21": {"schematic": dict(GOOD, worst=1)}}), "needs the keys corner, value"),
    (_rec({"gain_s21": {"schematic": dict(GOOD, value="15.1")}}), r"schematic.value: must be a finite number, got '15.1'"),
    (_rec({"gain_s21": {"schematic": dict(GOOD, value=float("nan"))}}), "schematic.value: must be a finite number"),
    (_rec({"gain_s21": {"schematic": dict(GOOD, value=True)}}), "schematic.value: must be a finite number"),
    (_rec({"gain_s21": {"schematic": dict(GOOD, margin="0.1")}}), "schematic.margin: must be a finite number"),
    (b"rows:\n  gain_s21: \xff\xfe\n", "not UTF-8 text"),
])
def test_worst_record_removed_or_garbled_fails_loading(tmp_path, text, words):
    """A spec that names a record of its matrix's worst corners loads only with a readable
    record of the form its writer gives: missing, empty, truncated or garbled is one line naming
    the record (never a spec that silently lost its worst corners)."""
    p = _spec_with_record(tmp_path, text)
    with pytest.raises(UsageError, match=words) as e:
        spec_mod.load(path=p)
    assert str(tmp_path / "worst.yaml") in one_line(e)


def test_worst_record_garbled_is_one_line_from_the_checker(tmp_path):
    p = _spec_with_record(tmp_path, _rec({"gain_s21": {"schematic": dict(GOOD, value="x")}}))
    line = _cli_one_line(subprocess.run(IXLA + ["check", "--spec", str(p)], capture_output=True, text=True))
    assert "worst.yaml: rows.gain_s21.schematic.value: must be a finite number" in line


def test_committed_record_is_read_whole():
    """spec/lna.yaml names its record, and each recorded (row, view) joins the corners: a record
    that loaded short would lose a corner here."""
    sp = spec_mod.load("lna")
    rec = yaml.safe_load(spec_mod.worst_path(sp).read_text())["rows"]
    assert sp["_worst"] == rec and rec
    assert {w["corner"] for pv in rec.values() for w in pv.values()} == set(spec_mod.worst_corners(sp))
    assert not set(spec_mod.worst_corners(spec_mod.load("lna", record=False)))


def test_specs_without_a_record_name_none():
    """The specs that load without recorded worst corners are those that name no record (the
    generated chips and the converter: no `pvt`), never one whose record went missing."""
    for b in spec_mod.blocks():
        sp = spec_mod.load(b)
        assert bool(sp["_worst"]) == (spec_mod.worst_path(sp) is not None), b


# ---------------------------------------------------------------- the spec table, garbled
@pytest.mark.parametrize("how, words", [
    ("half", "missing key"),            # cut at half its lines: a valid YAML prefix without rows
    ("mid", "YAML error"),              # cut inside a flow mapping
    ("empty", "must be a mapping|missing key"),
    ("list", "must be a mapping"),
    ("bytes", "not UTF-8 text"),
])
def test_garbled_spec_is_one_line(tmp_path, how, words):
    text = (spec_mod.SPEC / "lna.yaml").read_text()
    lines = text.splitlines(keepends=True)
    p = tmp_path / "lna.yaml"
    if how == "bytes":
        p.write_bytes(text.encode()[:200] + b"\xff\xfe" + text.encode()[200:])
    else:
        cut = {"half": "".join(lines[:len(lines) // 2]),
               "mid": text[:text.index("rows:")] + "rows:\n  - {id: gain_s21, name: \"gain",
               "empty": "", "list": "- block: lna\n"}[how]
        fc.write_damaged(p, cut, f"spec/lna.yaml {how} (truncated or garbled)", "the spec loader", "#")
    with pytest.raises(UsageError, match=words) as e:
        spec_mod.load(path=p)
    assert str(p) in one_line(e)
    assert str(p) in _cli_one_line(subprocess.run(IXLA + ["check", "--spec", str(p)], capture_output=True, text=True))


# ---------------------------------------------------------------- the checker: a missing or bad figure
NOT_A_FIGURE = [("absent", None), ("null", None), ("nan", float("nan")), ("inf", float("inf")),
                ("-inf", float("-inf")), ("string", "15.5"), ("bool", True), ("list", [15.5])]


@pytest.mark.parametrize("name, bad", NOT_A_FIGURE, ids=[n for n, _ in NOT_A_FIGURE])
@pytest.mark.parametrize("row_id", ["gain_s21", "s11"])            # a min row and a max row
def test_figure_that_is_not_a_number_fails(name, bad, row_id):
    """A figure that is absent, null, not finite or not a number is a FAIL with no value and no
    margin, at its own check only; the count of checks stays the table's."""
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    row = next(r for r in spec["rows"] if r["id"] == row_id)
    if name == "absent":
        del res["extracted"]["slow"][row["measure"]]
    else:
        res["extracted"]["slow"][row["measure"]] = bad
    rows = evaluate(spec, res)
    assert len(rows) == expected(spec)
    failed = [(x["row"], x["view"], x["corner"], x["value"], x["margin"]) for x in rows if not x["pass"]]
    assert failed == [(row_id, "extracted", "slow", None, None)]
    assert any(l.split()[:3] == [row_id, "extracted", "slow"] and " missing " in l and l.split()[-2] == "FAIL"
               for l in format_table(rows).splitlines())


@pytest.mark.parametrize("where", ["corner", "view", "corner-not-a-map", "view-not-a-map"])
def test_missing_corner_or_view_fails_every_check_there(where):
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    if where == "corner":
        del res["schematic"]["fast"]
    elif where == "view":
        del res["extracted"]
    elif where == "corner-not-a-map":
        res["schematic"]["fast"] = 15.5
    else:
        res["extracted"] = [1, 2]
    rows = evaluate(spec, res)
    assert len(rows) == expected(spec)
    failed = {(x["view"], x["corner"]) for x in rows if not x["pass"]}
    held = {(x["view"], x["corner"]) for x in rows}
    want = {("schematic", "fast")} if where.startswith("corner") else {k for k in held if k[0] == "extracted"}
    assert failed == want and all(x["value"] is None for x in rows if not x["pass"])


@pytest.mark.parametrize("content, words", [
    ('{"corners": {"typ": 17.0}}', r"corners.typ: must map figures to values"),
    ('{"corners": {"typ": {"s21_min_db": 17.0}', "unreadable"),
    ('{"corner": {}}', "no 'corners' mapping"),
    (b'{"corners": {"typ": {"s21_min_db": \xff}}}', "unreadable"),
])
def test_garbled_results_file_is_one_line(tmp_path, content, words):
    spec = spec_mod.load("lna")
    p = tmp_path / "lna_sch.json"
    p.write_bytes(content if isinstance(content, bytes) else content.encode())
    with pytest.raises(UsageError, match=words) as e:
        load_results(spec, tmp_path)
    assert str(p) in one_line(e)


def test_nan_in_a_results_file_fails_its_check(tmp_path):
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    res["schematic"]["typ"]["s21_min_db"] = float("nan")
    for view, corners in res.items():
        (tmp_path / f"lna_{spec['views'][view]}.json").write_text(json.dumps({"corners": corners}))
    assert "NaN" in (tmp_path / "lna_sch.json").read_text()
    rows = evaluate(spec, load_results(spec, tmp_path))
    assert [(x["row"], x["view"], x["corner"]) for x in rows if not x["pass"]] == [("gain_s21", "schematic", "typ")]


@pytest.mark.parametrize("row_id", ["gain_s21", "s11", "supply_current"])     # min, max, max with a scale
def test_one_corner_past_its_limit_fails_alone(row_id):
    """Over every corner and view of a row, each corner in turn just past the limit (the rest just
    inside): exactly that check fails."""
    spec = spec_mod.load("lna")
    row = next(r for r in spec["rows"] if r["id"] == row_id)
    one = dict(spec, rows=[row])
    corners, views = spec_mod.row_corners(spec, row), spec_mod.row_views(spec, row)
    assert len(corners) >= 10 and views == ["schematic", "extracted"]
    inside = stored(figure(row, "inside"), row.get("scale", 1.0))
    past = stored(figure(row, "past"), row.get("scale", 1.0))
    for view in views:
        for bad in corners:
            res = {v: {c: {row["measure"]: past if (v, c) == (view, bad) else inside} for c in corners} for v in views}
            failed = [(x["view"], x["corner"]) for x in evaluate(one, res) if not x["pass"]]
            assert failed == [(view, bad)], (row_id, view, bad, failed)


# ---------------------------------------------------------------- worst-of, on unequal inputs in both orders
def _table_cells(spec, row, values: dict) -> list[str]:
    """The datasheet table's line of `row` for schematic figures {corner: value} (other corners
    missing), split into cells."""
    one = dict(spec, rows=[row])
    res = {"schematic": {c: {row["measure"]: v / row.get("scale", 1.0)} for c, v in values.items()}}
    line = ds._table(one, evaluate(one, res))[-1]
    return [c.strip() for c in line.strip("|").split("|")]


@pytest.mark.parametrize("row_id, lo, hi", [("gain_s21", 16.0, 17.0), ("s11", -14.0, -12.0)])
def test_datasheet_worst_follows_the_figure_in_both_orders(row_id, lo, hi):
    """The datasheet's worst value, its corner and the worst margin: the lower figure for a min
    row, the higher for a max row, whichever corner holds it."""
    spec = spec_mod.load("lna")
    row = next(r for r in spec["rows"] if r["id"] == row_id)
    worse, better = (lo, hi) if row["kind"] == "min" else (hi, lo)
    for a, b, at in ((worse, better, "typ"), (better, worse, "slow")):
        cells = _table_cells(spec, row, {"typ": a, "slow": b})
        assert cells[5] == f"{worse:.4g} ({at})", cells
        margin = worse - row["limit"] if row["kind"] == "min" else row["limit"] - worse
        assert cells[-2] == format(margin, "+.3g"), cells


@pytest.mark.parametrize("kind", ["min", "max"])
def test_crosscheck_worst_corner_in_both_orders(kind):
    lo, hi = {"a": {"f": 1.0}, "b": {"f": 2.0}}, {"a": {"f": 2.0}, "b": {"f": 1.0}}
    want = {"min": ("a", "b"), "max": ("b", "a")}[kind]
    assert (xc.worst_corner(lo, "f", kind), xc.worst_corner(hi, "f", kind)) == want
    nan = {"b": {"f": 1.5}, "a": {"f": float("nan")}, "c": {}}          # a corner without a number is the worst
    assert xc.worst_corner(nan, "f", kind) == "a"
    with pytest.raises(KeyError, match=r"no corner of \['x'\] in the results to judge f at"):
        xc.worst_corner({"a": {"f": None}}, "f", kind, ["x"])


@pytest.mark.parametrize("kind", ["min", "max"])
@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "1.0", True, "absent", "no dict"])
def test_crosscheck_worst_corner_not_measured_is_the_worst(kind, bad):
    """A corner whose figure was not measured (None, nan, not a number, absent, no figures at all)
    is where the row's check fails: worst_corner returns it before any measured corner, whichever
    the measured corners' order, and the first such corner in the given order; a corner the
    results do not hold is not among the corners judged."""
    fig = {"f": bad} if bad not in ("absent", "no dict") else ({} if bad == "absent" else {"error": "stopped"})
    res = {"typ": {"f": 1.0}, "hot": fig, "cold": {"f": 2.0}}
    if bad == "no dict":
        res["hot"] = "stopped"
    lo, hi = {"a": {"f": 1.0}, "b": {"f": 2.0}}, {"a": {"f": 2.0}, "b": {"f": 1.0}}
    for good in (lo, hi):                       # unequal measured corners, both orders, plus one not measured
        assert xc.worst_corner(dict(good, n=res["hot"]), "f", kind) == "n"
        assert xc.worst_corner(dict(good, n=res["hot"]), "f", kind, ["a", "n", "b"]) == "n"
        want = {"min": "a", "max": "b"}[kind] if good is lo else {"min": "b", "max": "a"}[kind]
        assert xc.worst_corner(dict(good, n=res["hot"]), "f", kind, ["a", "b"]) == want
    assert xc.worst_corner(res, "f", kind) == "hot"
    assert xc.worst_corner(res, "f", kind, ["cold", "typ"]) == {"min": "typ", "max": "cold"}[kind]
    two = dict(res, warm={"f": None})
    assert xc.worst_corner(two, "f", kind, ["typ", "warm", "hot"]) == "warm"    # the first not measured
    assert xc.worst_corner(two, "f", kind, ["hot", "warm"]) == "hot"
    assert xc.worst_corner(res, "f", kind, ["gone", "cold", "typ"]) == {"min": "typ", "max": "cold"}[kind]
    with pytest.raises(ValueError, match="kind must be min or max"):
        xc.worst_corner(res, "f", "mean")


# ---------------------------------------------------------------- the unmet list: values held against the run
def _entry(**over) -> dict:
    return {"block": "lna", "row": "gain_s21", "corner": "slow", "view": "extracted", "value": 14.2,
            "limit": 15.0, "why": "planted by a test", "plan": "none"} | over


def _check(value, **over) -> dict:
    return {"block": "lna", "row": "gain_s21", "corner": "slow", "view": "extracted", "value": value, "pass": False} | over


@pytest.mark.parametrize("measured", [14.2, -9.045, 0.60726, 2.0e-6])
@pytest.mark.parametrize("side", [1, -1])                  # the listed value above / below the measured one
def test_listed_value_just_inside_and_just_past(measured, side):
    """A listed value within VALUE_REL of the measured figure holds; one 1 % of that tolerance
    further off does not, above and below, for figures of either sign."""
    for f, ok in ((0.99, True), (1.01, False)):
        listed = measured * (1 + side * f * unmet.VALUE_REL)
        wrong, not_run = unmet.differ([_check(measured)], [_entry(value=listed)], ["lna"])
        assert not not_run and (not wrong) is ok, (measured, side, f, wrong)
        assert unmet.value_agrees(listed, measured) is ok and unmet.value_agrees(measured, listed) is ok
    (line,) = unmet.differ([_check(measured)], [_entry(value=measured * (1 + side * 0.01))], ["lna"])[0]
    assert line.startswith("lna gain_s21 slow extracted: listed value ") and f"measured {measured:.6g}" in line


def test_listed_value_of_a_missing_figure():
    """null stands for a figure that was not measured: it holds only a missing figure, and a
    number holds no missing one."""
    assert unmet.differ([_check(None)], [_entry(value=None)], ["lna"]) == ([], [])
    (w,), _ = unmet.differ([_check(14.2)], [_entry(value=None)], ["lna"])
    assert "listed value missing, measured 14.2" in w
    (w,), _ = unmet.differ([_check(None)], [_entry(value=14.2)], ["lna"])
    assert "listed value 14.2, measured missing" in w
    assert unmet.differ([_check(0.0)], [_entry(value=0)], ["lna"]) == ([], [])
    assert unmet.differ([_check(-0.0)], [_entry(value=0.0)], ["lna"]) == ([], [])


def test_entries_the_run_did_not_compute_are_named_not_compared():
    """An entry whose check the run did not compute (a corner or view left to another run) is
    returned as not run, never compared and never passed; other blocks' entries are not this
    run's."""
    e = [_entry(), _entry(corner="fast", value=99.0), _entry(block="adc", row="dnl")]
    wrong, not_run = unmet.differ([_check(14.2)], e, ["lna"])
    assert wrong == [] and not_run == [("lna", "gain_s21", "fast", "extracted")]


def test_check_fails_on_a_stale_listed_value(tmp_path):
    """`ixla check`: a listed value just inside its tolerance exits 0; just past exits 1 with one
    line naming block, row, corner, view, the listed and the measured value."""
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    res["extracted"]["slow"]["s21_min_db"] = 14.2
    for view, corners in res.items():
        (tmp_path / f"lna_{spec['views'][view]}.json").write_text(json.dumps({"corners": corners}))
    lst = tmp_path / "unmet.yaml"
    args = IXLA + ["check", "--block", "lna", "--results", str(tmp_path), "--unmet", str(lst)]
    for side in (1, -1):
        lst.write_text(yaml.safe_dump({"unmet": [_entry(value=14.2 * (1 + side * 0.99 * unmet.VALUE_REL))]}))
        r = subprocess.run(args, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout[-1500:]
        listed = 14.2 * (1 + side * 1.01 * unmet.VALUE_REL)
        lst.write_text(yaml.safe_dump({"unmet": [_entry(value=listed)]}))
        r = subprocess.run(args, capture_output=True, text=True)
        bad = [l for l in r.stdout.splitlines() if l.startswith("unmet entry with a stale value: ")]
        assert r.returncode == 1 and len(bad) == 1, r.stdout[-1500:]
        assert f"lna gain_s21 slow extracted: listed value {listed:.6g}, measured 14.2 " in bad[0]
        j = json.loads(subprocess.run(args + ["--json"], capture_output=True, text=True).stdout)
        assert len(j["listed_value_differs"]) == 1


def _write_list(tmp_path, text: str) -> Path:
    return fc.write_damaged(tmp_path / "unmet.yaml", text, "the unmet list, garbled", "the unmet list's loader", "#")


@pytest.mark.parametrize("edit, words", [
    (lambda e: e.pop("value"), "needs exactly the keys"),
    (lambda e: e.update(value="14.2"), r"'value' must be a finite number or null \(not measured\), got '14.2'"),
    (lambda e: e.update(value="1e3"), "write 1.0e3, not 1e3"),
    (lambda e: e.update(value=True), "'value' must be a finite number or null"),
    (lambda e: e.update(value=float("nan")), "'value' must be a finite number or null"),
    (lambda e: e.update(value=[14.2]), "'value' must be a finite number or null"),
    (lambda e: e.update(limit=None), "'limit' must be a finite number, got None"),
    (lambda e: e.update(corner=7), "'corner' must be a name, got 7"),
    (lambda e: e.update(why=""), "'why' must say something"),
])
def test_garbled_unmet_entry_fails_loading(tmp_path, edit, words):
    e = _entry()
    edit(e)
    p = _write_list(tmp_path, yaml.safe_dump({"unmet": [e]}))
    with pytest.raises(UsageError, match=words) as x:
        unmet.load(p)
    assert str(p) in one_line(x)


@pytest.mark.parametrize("text, words", [
    ("unbuilt: []\n", "must hold the key 'unmet'"),
    ("unmet:\n", "must hold the key 'unmet' with a list"),
    ("unmet: {a: 1}\n", "must hold the key 'unmet' with a list"),
    ("unmet: [5]\n", "entry 0: needs exactly the keys"),
    ("", "must hold the key 'unmet'"),
    (None, "no such file"),
    (b"unmet: [\xff]\n", "not UTF-8 text"),
])
def test_garbled_unmet_list_fails_loading(tmp_path, text, words):
    p = tmp_path / "unmet.yaml"
    if isinstance(text, bytes):
        p.write_bytes(text)
    elif text is not None:
        _write_list(tmp_path, text)
    with pytest.raises(UsageError, match=words) as x:
        unmet.load(p)
    assert str(p) in one_line(x)


def test_truncated_unmet_list_fails_loading_and_the_check():
    """tests/cases/gates_check/unmet_truncated.yaml: the list cut inside an entry."""
    p = CASES / "unmet_truncated.yaml"
    with pytest.raises(UsageError, match=r"YAML error: line \d+") as x:
        unmet.load(p)
    assert str(p) in one_line(x)
    line = _cli_one_line(subprocess.run(IXLA + ["check", "--block", "lna", "--unmet", str(p)],
                                        capture_output=True, text=True))
    assert str(p) in line and "YAML error" in line


def test_committed_list_loads_with_numbers_or_null():
    entries = unmet.load()
    assert entries and all(e["value"] is None or isinstance(e["value"], (int, float)) for e in entries)


# ---------------------------------------------------------------- datasheet freshness, with its plots
def _copy_sheet(tmp_path) -> tuple[Path, Path, list[str]]:
    """The committed LNA datasheet and every plot it shows, copied twice: as `make datasheet`'s
    output (fresh/) and as the committed one (docs/)."""
    src = ds.path_of("lna")
    text = src.read_text()
    pngs = ds.PLOT.findall(text)
    assert len(pngs) >= 3
    for d in ("fresh", "docs"):
        (tmp_path / d / "img").mkdir(parents=True)
        (tmp_path / d / src.name).write_text(text)
        for png in pngs:
            shutil.copyfile(src.parent / "img" / png, tmp_path / d / "img" / png)
    return tmp_path / "fresh", tmp_path / "docs" / src.name, pngs


def _plot(c: Path, png: str) -> Path:
    return c.parent / "img" / png


def _flip(p: Path) -> None:
    """One bit of byte 100 of the file flipped."""
    b = p.read_bytes()
    p.write_bytes(b[:100] + bytes([b[100] ^ 1]) + b[101:])


DAMAGE = {
    "committed missing": (lambda f, c, png: c.unlink(), "datasheet.md is missing: make publish"),
    "committed truncated": (lambda f, c, png: c.write_text(c.read_text()[:len(c.read_text()) // 2]),
                            "differs from the datasheet of the fresh results"),
    "committed empty": (lambda f, c, png: c.write_text(""), "does not start with the line `make datasheet` writes"),
    "committed first line garbled": (lambda f, c, png: c.write_text("garbled\n" + c.read_text().partition("\n")[2]),
                                     "does not start with the line `make datasheet` writes"),
    "committed figure changed": (lambda f, c, png: c.write_text(c.read_text().replace("| PASS |", "| FAIL |", 1)),
                                 "differs from the datasheet of the fresh results"),
    "committed not text": (lambda f, c, png: c.write_bytes(b"\xff\xfe" + c.read_bytes()), "is unreadable"),
    "fresh missing": (lambda f, c, png: (f / c.name).unlink(), "not generated"),
    "fresh garbled": (lambda f, c, png: (f / c.name).write_text("x\n"), "does not start with the line"),
    "fresh not text": (lambda f, c, png: (f / c.name).write_bytes(b"\xff"), "unreadable"),
    "committed plot missing": (lambda f, c, png: _plot(c, png).unlink(), "is missing (shown by"),
    "committed plot truncated": (lambda f, c, png: _plot(c, png).write_bytes(_plot(c, png).read_bytes()[:-1]),
                                 "differs from the fresh plot"),
    "committed plot one bit off": (lambda f, c, png: _flip(_plot(c, png)), "differs from the fresh plot"),
    "fresh plot missing": (lambda f, c, png: (f / "img" / png).unlink(), "does not hold"),
}


@pytest.mark.parametrize("what", sorted(DAMAGE))
def test_stale_on_a_removed_or_garbled_datasheet_or_plot(tmp_path, what):
    """Identical copies are fresh; each removal or garbling of either datasheet or of a plot
    (the last one it shows, so every earlier one is compared first) is one line naming the file."""
    fresh, committed, pngs = _copy_sheet(tmp_path)
    assert ds.stale("lna", fresh, committed) is None
    damage, words = DAMAGE[what]
    damage(fresh, committed, pngs[-1])
    why = ds.stale("lna", fresh, committed)
    assert why and words in why and "\n" not in why, why
    named = pngs[-1] if "plot" in what else committed.name
    assert named in why


def test_check_fails_on_a_plot_that_differs(tmp_path):
    """`ixla check --datasheets`: the committed datasheet with every plot as fresh passes the
    freshness gate; one plot of the fresh output differing is one `stale datasheet` line."""
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    for view, corners in res.items():
        (tmp_path / f"lna_{spec['views'][view]}.json").write_text(json.dumps({"corners": corners}))
    empty = tmp_path / "empty.yaml"
    empty.write_text("unmet: []\n")
    src = ds.path_of("lna")
    fresh = tmp_path / "fresh"
    (fresh / "img").mkdir(parents=True)
    shutil.copyfile(src, fresh / src.name)
    pngs = ds.PLOT.findall(src.read_text())
    for png in pngs:
        shutil.copyfile(src.parent / "img" / png, fresh / "img" / png)
    args = IXLA + ["check", "--block", "lna", "--results", str(tmp_path), "--unmet", str(empty), "--datasheets", str(fresh)]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0 and "stale datasheet" not in r.stdout, r.stdout[-800:]
    (fresh / "img" / pngs[0]).write_bytes((fresh / "img" / pngs[0]).read_bytes() + b"\0")
    r = subprocess.run(args, capture_output=True, text=True)
    bad = [l for l in r.stdout.splitlines() if l.startswith("stale datasheet: ")]
    assert r.returncode == 1 and len(bad) == 1, r.stdout[-800:]
    assert f"docs/img/{pngs[0]} differs from the fresh plot" in bad[0]


# ---------------------------------------------------------------- cross-check pairs
MISSING = [None, float("nan"), float("inf"), "1.0", True, [1.0]]


@pytest.mark.parametrize("kind, tol", [("abs", 0.25), ("rel", 0.25), ("ratio", 1.5)])
@pytest.mark.parametrize("side", ["primary", "second"])
@pytest.mark.parametrize("bad", MISSING, ids=["None", "nan", "inf", "str", "bool", "list"])
def test_pair_with_a_missing_figure_never_agrees(kind, tol, side, bad):
    p = xc.Pair("x", "typ", **{"primary": 1.0, "second": 1.0, side: bad}, tol=tol, kind=kind)
    assert not p.ok and p.error == math.inf
    line = p.line()
    assert "DISAGREE" in line and "\n" not in line
    if not isinstance(bad, float):
        assert f"{side} missing" in line
    with pytest.raises(AssertionError, match="cross-check failed"):
        xc.assert_agree([xc.Pair("y", "typ", 1.0, 1.0, tol, kind), p])


@pytest.mark.parametrize("kind, tol", [("abs", "0.1"), ("abs", float("nan")), ("abs", float("inf")), ("rel", 0.0),
                                       ("rel", -0.1), ("abs", True), ("abs", None), ("ratio", 0.9), ("ratio", "1.5")])
def test_pair_with_an_unusable_tolerance_is_refused(kind, tol):
    with pytest.raises(ValueError, match="cross-check x: .*tolerance") as e:
        xc.Pair("x", "typ", 1.0, 1.0, tol, kind)
    one_line(e)


# exact binary fractions, so that "at" lands on the tolerance exactly and one ulp-scale step
# (2**-20 of the figure) is just inside or just past
EDGE = {"abs": (1.0, 0.25, {"above": 1.25, "below": 0.75}),        # |p - s| <= 0.25
        "rel": (4.0, 0.25, {"above": 5.0, "below": 3.0}),          # |p - s| <= 0.25 |s|
        "ratio": (2.0, 1.5, {"above": 3.0, "below": 2.0 / 1.5})}   # max(p/s, s/p) <= 1.5


@pytest.mark.parametrize("kind", sorted(EDGE))
@pytest.mark.parametrize("side", ["above", "below"])
def test_pair_tolerance_just_inside_and_just_past(kind, side):
    """The primary just inside the tolerance agrees, just past it disagrees, above and below the
    second figure; exactly at it agrees (the tolerance is inclusive)."""
    s, tol, at = EDGE[kind][0], EDGE[kind][1], EDGE[kind][2][side]
    step = 2 ** -20 * s * (1 if side == "above" else -1)
    assert xc.Pair("x", "typ", at - step, s, tol, kind).ok
    assert not xc.Pair("x", "typ", at + step, s, tol, kind).ok
    if kind != "ratio" or side == "above":                  # 2/1.5 is not a binary fraction
        assert xc.Pair("x", "typ", at, s, tol, kind).ok
    if kind == "ratio":                                     # and the other way round: second off, primary fixed
        assert xc.Pair("x", "typ", s, at - step, tol, kind).ok and not xc.Pair("x", "typ", s, at + step, tol, kind).ok


def test_a_missing_pair_fails():
    """A figure a cross-check was to compare and has no pair for fails, by figure or by
    (figure, corner); no pair at all fails too."""
    pairs = [xc.Pair("s21", "typ", 1.0, 1.0, 0.1), xc.Pair("s21", "slow", 1.0, 1.0, 0.1)]
    xc.assert_agree(pairs, expect=["s21", ("s21", "slow")])
    with pytest.raises(AssertionError, match="nf: no pair"):
        xc.assert_agree(pairs, expect=["s21", "nf"])
    with pytest.raises(AssertionError, match="s21 at fast: no pair"):
        xc.assert_agree(pairs, expect=[("s21", "fast")])
    with pytest.raises(AssertionError, match="compared no figures"):
        xc.assert_agree([], expect=["s21"])


def _table_copy(tmp_path, edit=None, text: str | None = None) -> Path:
    """A copy of spec/crosschecks.yaml with `edit` applied to its data, or `text` in its place."""
    if text is None:
        d = yaml.safe_load((spec_mod.SPEC / "crosschecks.yaml").read_text())
        edit(d)
        text = yaml.safe_dump(d)
    return fc.write_damaged(tmp_path / "crosschecks.yaml", text, "spec/crosschecks.yaml, garbled",
                            "the cross-check table's loader", "#")


@pytest.mark.parametrize("edit, words", [
    (lambda d: d.pop("checks"), "needs the maps `checks`"),
    (lambda d: d.update(checks={}), "needs the maps `checks`"),
    (lambda d: d.update(sections=[]), "needs the maps `checks`"),
    (lambda d: d["checks"].update(area="blocks figures views primary second tolerance test"), "check area: must map"),
    (lambda d: d["checks"]["area"].pop("tolerance"), "check area lacks tolerance"),
    (lambda d: d["checks"]["area"].update(tolerance=""), "check area: tolerance must say something"),
    (lambda d: d["checks"]["area"].update(tolerance=0.001), "check area: tolerance must say something"),
    (lambda d: d["checks"]["area"].update(figures="area"), "check area: figures must be a list of names"),
    (lambda d: d["checks"]["area"].update(blocks=[]), "check area: blocks must be a list of names"),
    (lambda d: d["checks"]["area"].update(test="tests/test_x.py"), "a test must read tests/FILE.py::NAME"),
    (lambda d: d["checks"]["area"].update(planted=["x::y"]), "a test must read tests/FILE.py::NAME"),
    (lambda d: d["sections"].update({"docs/datasheet.md": ["rows"]}), "sections.docs/datasheet.md: must map"),
])
def test_garbled_crosscheck_table_is_one_line(tmp_path, edit, words):
    p = _table_copy(tmp_path, edit)
    with pytest.raises(UsageError, match=words) as e:
        xc.load_table(p)
    assert str(p) in one_line(e)


@pytest.mark.parametrize("cut", [0.25, 0.5, 0.75])
def test_truncated_crosscheck_table_is_one_line(tmp_path, cut):
    """The table cut part-way through its checks (at a line end: valid YAML without the
    sections, or inside a line) is refused, never read as a shorter table; a cut inside the
    sections leaves a datasheet's section unaccounted for, which
    tests/test_crosschecks_table.py::test_every_datasheet_section_is_accounted_for catches."""
    text = (spec_mod.SPEC / "crosschecks.yaml").read_text()
    lines = text.splitlines(keepends=True)
    for t in ("".join(lines[:int(len(lines) * cut)]), text[:int(len(text) * cut)]):
        p = _table_copy(tmp_path, text=t)
        with pytest.raises(UsageError) as e:
            xc.load_table(p)
        assert str(p) in one_line(e)


def test_crosscheck_table_missing_or_not_text(tmp_path):
    with pytest.raises(UsageError, match="cannot read") as e:
        xc.load_table(tmp_path / "none.yaml")
    one_line(e)
    (tmp_path / "b.yaml").write_bytes(b"checks: \xff\n")
    with pytest.raises(UsageError, match="not UTF-8 text") as e:
        xc.load_table(tmp_path / "b.yaml")
    one_line(e)
