"""Issue 5: the specification checker's logic (the real figures come from the LNA benches)."""
import json
import subprocess
import sys

import pytest
import yaml

from ixla.check import spec as spec_mod
from ixla.check.table import evaluate, format_table
from ixla.errors import UsageError
from faults import common as fc

IXLA = [sys.executable, "-m", "ixla"]


def _all_pass_results(spec):
    """Values 10 % inside every limit; rows that share a figure get the strictest one."""
    res = {"schematic": {}, "extracted": {}, "layout": {}}
    for r in spec["rows"]:
        sign = 1 if r["kind"] == "min" else -1
        good = (r["limit"] + sign * max(abs(r["limit"]) * 0.1, 0.01)) / r.get("scale", 1.0)
        for view in spec_mod.row_views(spec, r):
            for c in spec_mod.row_corners(spec, r):
                old = res[view].setdefault(c, {}).get(r["measure"])
                res[view][c][r["measure"]] = good if old is None else (max if sign > 0 else min)(old, good)
    return res


def test_every_row_every_corner_printed_with_brief():
    spec = spec_mod.load("lna")
    rows = evaluate(spec, _all_pass_results(spec))
    assert all(r["pass"] for r in rows)
    assert {r["row"] for r in rows} == {r["id"] for r in spec["rows"]}
    gain = [r for r in rows if r["row"] == "gain_s21"]
    assert {(r["view"], r["corner"]) for r in gain} == {(v, c) for v in ("schematic", "extracted")
                                                        for c in spec["corners"]}
    assert "brief" in format_table(rows).splitlines()[0]


def test_missing_value_fails_and_margin_sign():
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    del res["extracted"]["slow"]["nf_max_db"]
    res["schematic"]["typ"]["s21_min_db"] = 14.0
    rows = {(r["row"], r["view"], r["corner"]): r for r in evaluate(spec, res)}
    miss = rows[("nf_all", "extracted", "slow")]
    assert not miss["pass"] and miss["value"] is None
    g = rows[("gain_s21", "schematic", "typ")]
    assert not g["pass"] and g["margin"] == pytest.approx(-1.0)


def test_cli_exit_code_and_json(tmp_path):
    spec = spec_mod.load("lna")
    res = _all_pass_results(spec)
    for view, corners in res.items():
        (tmp_path / f"lna_{ {'schematic': 'sch', 'extracted': 'pex'}.get(view, view)}.json").write_text(
            json.dumps({"corners": corners}))
    empty = tmp_path / "unmet_empty.yaml"              # all-pass results: no entry may stand
    empty.write_text("unmet: []\n")
    p = subprocess.run(IXLA + ["check", "--block", "lna", "--results", str(tmp_path), "--unmet", str(empty), "--json"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:]
    rows = json.loads(p.stdout)["checks"]
    assert set(rows[0]) >= {"row", "corner", "value", "unit", "limit", "brief", "margin", "pass", "view"}
    res["schematic"]["typ"]["nf_max_db"] = 1.3
    (tmp_path / "lna_sch.json").write_text(json.dumps({"corners": res["schematic"]}))
    assert subprocess.run(IXLA + ["check", "--block", "lna", "--results", str(tmp_path), "--unmet", str(empty)],
                          capture_output=True).returncode == 1


def test_malformed_spec_is_one_clear_error(tmp_path):
    bad = yaml.safe_load(open(spec_mod.SPEC / "lna.yaml"))
    bad["rows"][0]["limit"] = 12.0           # changed limit without a written reason
    p = fc.write_damaged(tmp_path / "bad.yaml", yaml.safe_dump(bad),
                         "spec/lna.yaml's first row with its limit changed and no reason written",
                         "the spec loader", "#")
    with pytest.raises(UsageError, match="reason"):
        spec_mod.load(path=p)
    r = subprocess.run(IXLA + ["check", "--spec", str(p)], capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1


def test_pvt_worst_record_joins_and_is_checked(tmp_path):
    """spec `pvt`: the recorded worst corners join `corners` (rows at `all` are checked there);
    a record naming a corner outside the matrix, or a row the spec lacks, is one clear error; a
    spec that names a record that is missing does not load (one line naming the record); a spec
    that names none loads with its named corners only."""
    s = yaml.safe_load(open(spec_mod.SPEC / "lna.yaml"))
    rec = tmp_path / "worst.yaml"
    s["pvt"]["worst"] = str(rec)
    p = tmp_path / "lna.yaml"
    p.write_text(yaml.safe_dump(s, allow_unicode=True))
    with pytest.raises(UsageError, match=f"{rec}: no such file: spec {p} names it"):
        spec_mod.load(path=p)
    r = subprocess.run(IXLA + ["check", "--spec", str(p)], capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and str(rec) in r.stderr
    named = [c for c in s["corners"]] + [c for r in s["rows"] if r["corners"] != "all" for c in r["corners"]]
    none = tmp_path / "none" / "lna.yaml"
    none.parent.mkdir()
    none.write_text(yaml.safe_dump(dict(s, pvt={k: v for k, v in s["pvt"].items() if k != "worst"}), allow_unicode=True))
    assert set(spec_mod.load(path=none)["corners"]) == set(named) - {"layout"}
    assert set(spec_mod.load(path=p, record=False)["corners"]) == set(named) - {"layout"}   # the record's writer
    rec.write_text(yaml.safe_dump({"rows": {"gain_s21": {"schematic": {"corner": "wfbt_125C_1.1V", "value": 15.1}}}}))
    sp = spec_mod.load(path=p)
    assert "wfbt_125C_1.1V" in sp["corners"] and spec_mod.worst_corners(sp) == ["wfbt_125C_1.1V"]
    assert sp["corners"]["wfbt_125C_1.1V"] == {"hbt": "hbt_wcs", "mos": "mos_ff", "res": "res_bcs", "cap": "cap_typ",
                                              "temp": 125.0, "supply": 1.1, "rc": "typ"}
    rows = evaluate(sp, {})
    assert {x["corner"] for x in rows if x["row"] == "gain_s21"} >= {"wfbt_125C_1.1V", "typ"}
    rec.write_text(yaml.safe_dump({"rows": {"gain_s21": {"schematic": {"corner": "wfbt_150C_1.1V"}}}}))
    with pytest.raises(UsageError, match="not a corner of .* pvt matrix"):
        spec_mod.load(path=p)
    rec.write_text(yaml.safe_dump({"rows": {"gain": {"schematic": {"corner": "wfbt_125C_1.1V"}}}}))
    with pytest.raises(UsageError, match="rows.gain: no such row"):
        spec_mod.load(path=p)


def test_row_without_brief_needs_a_reason(tmp_path):
    s = yaml.safe_load(open(spec_mod.SPEC / "lna.yaml"))
    r = next(r for r in s["rows"] if r["id"] == "iip3")
    assert "brief" not in r and r["reason"]
    del r["reason"]
    p = fc.write_damaged(tmp_path / "lna.yaml", yaml.safe_dump(s, allow_unicode=True),
                         "spec/lna.yaml's row iip3 (no brief figure) without its reason", "the spec loader", "#")
    with pytest.raises(UsageError, match="brief gives none"):
        spec_mod.load(path=p)
