"""The one list of figures not yet met (spec/unmet.yaml), strict both ways: the set of failing
(block, row, corner, view) checks of this run's short-form results equals the list; `make
release` refuses while the list holds an entry; the checker refuses a spec it does not fully
understand, so that no row can vanish."""
import json
import subprocess
import sys

import pytest
import yaml

from ixla.check import spec as spec_mod
from ixla.check import unmet
from ixla.check.table import evaluate, expected, key
from ixla.errors import UsageError
from faults import common as fc
import ci_scope
from test_lna_generator import DEFERRED, chip_results, chip_runs  # noqa: F401  (session fixtures: the generated chips)

IXLA = [sys.executable, "-m", "ixla"]


@pytest.fixture(scope="module")
def lna_results(lna_sch, lna_pex, lna_layout):
    from ixla.blocks.lna import signoff as so
    lay = so.layout_summary(lna_layout["gds"], lna_layout["top"], lna_layout["drc"].run_dir,
                            lna_layout["lvs"].run_dir)
    return {"schematic": lna_sch, "extracted": lna_pex["corners"], "layout": lay["corners"]}


@pytest.fixture(scope="module")
def block_results(lna_results, chip_results, adc_sch, adc_layout):
    """This run's short-form results of every block with a spec.  adc: adc_b6's schematic table
    at every corner and its layout area (tests/conftest.py: adc_sch, adc_layout); its extracted
    view (kpex of the leaves + the column's wiring, `make adc-pex-sim`: hours of ngspice on the
    extracted slice array) is the main job's, and `make check` holds its entries (tests/ci_scope.py).  lna_wb,
    lna_gnss, lna_2g4 (generated chips): they count when `make lna-chips` left fresh results
    (tests/test_lna_generator.py, chip_results), else they are DEFERRED to the main job's `make check`."""
    adc = {"schematic": adc_sch["corners"], "layout": adc_layout["results"]["corners"]}
    return {"lna": lna_results, "adc": adc, **chip_results}


def test_unmet_list_equals_the_failing_checks(block_results):
    """Every FAIL of this run is listed, and every listed entry still fails with the value listed
    (unmet.VALUE_REL), block by block, over the (view, corner) checks this run simulated: every
    one but those tests/ci_scope.py defers to the main job's make check (which holds them, and
    their values, against complete results)."""
    assert set(block_results) | set(DEFERRED) == set(spec_mod.blocks()), "a block with a spec has no results fixture here"
    assert set(DEFERRED) <= {"lna_wb", "lna_gnss", "lna_2g4"}, DEFERRED   # only generated chips, never lna or adc
    entries = unmet.load()
    for block, res in block_results.items():
        spec = spec_mod.load(block)
        rows = evaluate(spec, res)
        assert len(rows) == expected(spec)
        ran = {(v, c) for v, cs in res.items() for c in cs}
        held = [x for x in rows if not ci_scope.is_deferred(block, x["view"], x["corner"])]
        assert {(x["view"], x["corner"]) for x in held} <= ran, f"{block}: a check this run must hold did not run"
        assert not {(v, c) for v, c in ran if ci_scope.is_deferred(block, v, c)}, \
            f"{block}: a deferred check ran here: hold it here (tests/ci_scope.py)"
        here = [e for e in entries if not ci_scope.is_deferred(block, e["view"], e["corner"])]
        new, stale = unmet.compare(held, here, [block])
        assert not new, f"{block}: failing checks missing from spec/unmet.yaml: {sorted(new)[:5]}"
        assert not stale, f"{block}: spec/unmet.yaml entries that pass now (remove them): {sorted(stale)[:5]}"
        wrong, not_run = unmet.differ(held, here, [block])
        assert not not_run, f"{block}: spec/unmet.yaml entries this run held but did not compute: {not_run[:5]}"
        assert not wrong, f"{block}: spec/unmet.yaml values that are not this run's figures: {wrong[:5]}"
    assert expected(spec_mod.load("lna")) == 265     # 12 corners (5 named, 7 recorded worst), 19 rows (res rows: 2 x 12 x 2 views)


def test_every_listed_block_has_a_spec():
    assert {e["block"] for e in unmet.load()} <= set(spec_mod.blocks())


def _plant(tmp_path, entry=None):
    e = entry or {"block": "lna", "row": "gain_s21", "corner": "slow", "view": "extracted", "value": 14.2,
                  "limit": 15.0, "why": "planted by a test", "plan": "none"}
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"unmet": [e]}))
    return p


def test_release_refuses_on_a_listed_figure(tmp_path):
    p = _plant(tmp_path)
    tags = subprocess.run(["git", "tag"], capture_output=True, text=True).stdout
    r = subprocess.run(IXLA + ["release", "--version", "99.0.0", "--unmet", str(p)], capture_output=True, text=True)
    assert r.returncode == 2 and "release refused: the unmet list holds 1" in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1
    assert subprocess.run(["git", "tag"], capture_output=True, text=True).stdout == tags


def test_check_marks_listed_and_unlisted_fails(tmp_path):
    """A FAIL that is listed passes the check's exit code; one that is not, or a listed entry
    that passes, fails it."""
    from test_check import _all_pass_results
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    res["extracted"]["slow"]["s21_min_db"] = 14.2
    for view, corners in res.items():
        (tmp_path / f"lna_{spec['views'][view]}.json").write_text(json.dumps({"corners": corners}))
    args = IXLA + ["check", "--block", "lna", "--results", str(tmp_path)]
    empty = tmp_path / "empty.yaml"
    empty.write_text("unmet: []\n")
    r = subprocess.run(args + ["--unmet", str(empty)], capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL not in the unmet list: lna gain_s21 slow extracted" in r.stdout
    r = subprocess.run(args + ["--unmet", str(_plant(tmp_path))], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout
    assert "FAIL (unmet list)" in r.stdout and "unmet: 1 check(s)" in r.stdout
    res["extracted"]["slow"]["s21_min_db"] = 15.5
    (tmp_path / "lna_pex.json").write_text(json.dumps({"corners": res["extracted"]}))
    r = subprocess.run(args + ["--unmet", str(_plant(tmp_path))], capture_output=True, text=True)
    assert r.returncode == 1 and "no longer fails" in r.stdout


@pytest.mark.parametrize("edit, words", [
    (lambda s: s.update(cornerz=s.pop("corners")), "unknown key(s) cornerz"),
    (lambda s: s.pop("views"), "missing key(s) views"),
    (lambda s: s["rows"][0].update(corners=["typ", "hot"]), "corner(s) hot not defined"),
    (lambda s: s["rows"][0].update(unit="dBB"), "unit: 'dBB' is not one of"),
    (lambda s: s["rows"][3].update(scale="1e3"), "must be a finite number"),
    (lambda s: s["rows"][0].update(limitt=1), "unknown key(s) limitt"),
    (lambda s: s["corners"]["slow"].update(hbt="hbt_slow"), "'hbt_slow' is not one of"),
    (lambda s: s["rows"][0].update(views=["schematic", "post"]), "'post' is not one of"),
    (lambda s: s["rows"][4].update(views=["layout"], corners=["typ"]) or s["views"].pop("layout"),
     "must be a list of defined views"),
])
def test_spec_it_does_not_understand_is_refused(tmp_path, edit, words):
    s = yaml.safe_load((spec_mod.SPEC / "lna.yaml").read_text())
    edit(s)
    p = fc.write_damaged(tmp_path / "lna.yaml", yaml.safe_dump(s, allow_unicode=True),
                         f"spec/lna.yaml with an entry the checker does not understand ({words})",
                         "the spec loader and ixla check", "#")
    with pytest.raises(UsageError, match=words.replace("(", r"\(").replace(")", r"\)")):
        spec_mod.load(path=p)
    r = subprocess.run(IXLA + ["check", "--block", "lna", "--spec", str(p)], capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and str(p) in r.stderr


def test_yaml_syntax_error_names_its_line(tmp_path):
    p = fc.write_damaged(tmp_path / "lna.yaml", (spec_mod.SPEC / "lna.yaml").read_text().replace("rows:", "rows: [", 1),
                         "spec/lna.yaml with an unclosed '[' after rows:", "the spec loader's YAML error", "#")
    with pytest.raises(UsageError, match=r"line \d+"):
        spec_mod.load(path=p)


def test_unmet_entry_needs_every_key(tmp_path):
    p = tmp_path / "u.yaml"
    p.write_text(yaml.safe_dump({"unmet": [{"block": "lna", "row": "s11"}]}))
    with pytest.raises(UsageError, match="needs exactly the keys"):
        unmet.load(p)
    assert key({"block": "b", "row": "r", "corner": "c", "view": "v"}) == ("b", "r", "c", "v")


def test_no_entry_stands_for_a_run_cut_by_time():
    """Issue 18: every figure is bounded by counts, never by seconds, so no entry of the list may
    stand for a run that was stopped by a clock (a timebox, a time limit, a run that did not
    finish): each entry is a measured failure or a stated reason that is not the machine's speed."""
    words = ("timebox", "did not finish", "within the time", "time limit", "ran out of time", "not run in this session",
             "cut at ", "in this session")
    bad = [(e["block"], e["row"], e["corner"], e["view"]) for e in unmet.load()
           if any(w in (e["why"] + " " + e["plan"]).lower() for w in words)]
    assert not bad, f"entries that stand for a run cut by time: {bad[:5]}"


# ---------------------------------------------------------------- what the briefs ask, not built yet
def test_unbuilt_items_are_not_built():
    """Strict as the figures are: every `unbuilt:` entry's sign (done_when) says the thing does
    not exist yet; one that exists now must go from the list."""
    items = unmet.load_unbuilt()
    assert items, "the briefs ask for items not built yet (issue 19): the list cannot be empty today"
    gone = [e["item"] for e in items if unmet.built(e)]
    assert not gone, f"spec/unmet.yaml lists as unbuilt what exists now (remove them): {gone}"


def _unbuilt(tmp_path, **over):
    e = {"item": "a thing", "kind": "cell", "missing": "all of it", "brief": "the brief",
         "done_when": {"path": "nokit/none.yaml"}} | over
    p = tmp_path / "u.yaml"
    p.write_text(yaml.safe_dump({"unmet": [], "unbuilt": [e]}))
    return p, e


@pytest.mark.parametrize("sign, exists", [
    ({"path": "spec/lna.yaml"}, True), ({"path": "spec/nokit.yaml"}, False), ({"path": "build"}, False),
    ({"spec_row": "lna/gain_s21"}, True), ({"spec_row": "lna/gain_s22"}, False), ({"spec_row": "nokit/gain_s21"}, False),
    ({"spec_key": "lna/pvt"}, True), ({"spec_key": "lna/package_model"}, False),
    ({"text_in": "spec/lna.yaml: band_hz:"}, True), ({"text_in": "spec/lna.yaml: band_hzz:"}, False),
    ({"text_gone": "spec/lna.yaml: band_hzz:"}, True), ({"text_gone": "spec/lna.yaml: band_hz:"}, False),
    ({"text_gone": "spec/nokit.yaml: x"}, False),
])
def test_unbuilt_sign_on_each_side(tmp_path, sign, exists):
    """Each kind of sign, true and false; build/ and a missing file never count as built."""
    p, _ = _unbuilt(tmp_path, done_when=sign)
    (e,) = unmet.load_unbuilt(p)
    assert unmet.built(e) is exists


@pytest.mark.parametrize("over, words", [
    ({"kind": "blocky"}, "kind must be one of"),
    ({"missing": " "}, "'missing' must say something"),
    ({"done_when": {"path": "a", "spec_row": "b/c"}}, "done_when must be one of"),
    ({"done_when": {"exists": "a"}}, "done_when must be one of"),
    ({"done_when": {"text_in": "spec/lna.yaml"}}, "text_in must read 'FILE: TEXT'"),
    ({"done_when": {"spec_row": "lna"}}, "spec_row must read 'BLOCK/NAME'"),
    ({"issue": 22}, "needs exactly the keys"),
])
def test_unbuilt_entry_it_does_not_understand_is_refused(tmp_path, over, words):
    p, _ = _unbuilt(tmp_path, **over)
    with pytest.raises(UsageError, match=words):
        unmet.load_unbuilt(p)


def test_release_refuses_on_an_unbuilt_item(tmp_path):
    p, _ = _unbuilt(tmp_path)
    r = subprocess.run(IXLA + ["release", "--version", "99.0.0", "--unmet", str(p)], capture_output=True, text=True)
    assert r.returncode == 2 and "release refused: the unmet list holds 1 item(s) not built yet (first: a thing)" in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


def test_unbuilt_items_printed_with_the_figures(tmp_path):
    p, _ = _unbuilt(tmp_path)
    text = unmet.describe([], unmet.load_unbuilt(p))
    assert text.splitlines() == ["unmet: 0 check(s) not yet met (spec/unmet.yaml)",
                                 "unbuilt: 1 item(s) the briefs ask for, not built yet (spec/unmet.yaml)",
                                 "  [cell] a thing: all of it (brief: the brief)"]
    assert unmet.describe([], []) == "unmet: none"
