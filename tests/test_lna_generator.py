"""The LNA generator (issue 14): `ixla lna --spec` from a requirement to a signed-off cell.

* the committed chips (spec/lna_wb.yaml, lna_gnss.yaml, lna_2g4.yaml) are signed off by the main
  job: `make` runs `make lna-chips` (each chip from its design record: layout, DRC, LVS,
  extraction, every bench at every corner on both netlists with Monte Carlo, the IREF sweep) and
  `make check` holds their rows against spec/unmet.yaml.  When `make lna-chips` left results that
  answer the committed table and record and are newer than the code (fresh_results: the
  documented rule), this module checks them too (CHECKED) and tests/test_unmet.py holds them; on
  a clean checkout (CI) none is fresh and each is DEFERRED: a chip's sign-off is tens of
  CPU-minutes, and CI on two cores holds the generator through the user's table below;
* from scratch on a fourth table written as a user would (tests/cases/lna_user.yaml: two
  corners, a small area, a search budget of 2, short form): the command exits 0, the search is
  bounded and prints a line per candidate, the layout is DRC-clean and LVS-matching, and the
  checker holds every row of the table against the generated design's schematic and extracted
  results;
* bad requirements (an empty band, a current no N can make quiet enough, a supply whose corners
  break VCE, a missing row) are one line, exit 2, and nothing is written;
* the committed chips' tables are read by the generator (every row it designs to is there).
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ixla import ROOT, SPEC
from ixla.blocks.lna import generator as g
from ixla.blocks.lna.chip import DESIGNS
from ixla.check import spec as spec_mod
from ixla.check import table, unmet
from faults import common as fc

IXLA = [sys.executable, "-m", "ixla"]
CASE = ROOT / "tests" / "cases" / "lna_user.yaml"
BUDGET = 2
CHIPS = ["lna_wb", "lna_gnss", "lna_2g4"]


def _start(args: list, root: Path, out: Path) -> subprocess.Popen:
    """`ixla lna ... --out <out>` in its own build folder, output to root/run.log."""
    env = dict(os.environ, IXLA_BUILD=str(root / "build"))
    log = open(root / "run.log", "w")
    return subprocess.Popen(IXLA + ["lna"] + args + ["--out", str(out)], env=env, stdout=log,
                            stderr=subprocess.STDOUT, text=True)


def _sources() -> list[Path]:
    """What a chip's sign-off results depend on besides its table and record: the code of the
    LNA family and everything it draws, simulates and checks with, and the LNA benches."""
    ix = ROOT / "ixla"
    dirs = ["blocks/lna", "blocks/array", "layout", "sim", "signoff", "check", "device", "views"]
    return ([p for d in dirs for p in (ix / d).rglob("*.py")] + [ix / "schema.py", ix / "__init__.py"]
            + list((ROOT / "benches").glob("*lna*.cir")) + list((ROOT / "benches").glob("*hbt*.cir")))


def fresh_results(chip: str) -> Path | None:
    """The documented rule for the chips this module does not sign off itself: the results of
    `make lna-chips` (build/results/<chip>_*.json) count as this run's when the run that wrote
    them answered the committed table and the committed record (their digests in
    <chip>_gen.json), ran this generator version in the short form, and is newer than every
    source and bench of Ixla; else the chip is signed off here (None)."""
    import hashlib
    from ixla import BUILD
    gen = BUILD / "results" / f"{chip}_gen.json"
    if not gen.is_file():
        return None
    try:
        d = json.loads(gen.read_text())
    except json.JSONDecodeError:
        return None
    rec = DESIGNS / f"{chip}.yaml"
    ok = (d.get("spec_digest") == g.spec_digest(spec_mod.load(chip)) and d.get("form") == "short"
          and d.get("record_sha1") == hashlib.sha1(rec.read_bytes()).hexdigest()
          and d.get("generator_version") == g.VERSION
          and gen.stat().st_mtime > max(p.stat().st_mtime for p in _sources() + [rec, SPEC / f"{chip}.yaml"]))
    return BUILD / "results" if ok else None


# the chips this run checks: those `make lna-chips` left fresh results of; the others are the
# main job's (make lna-chips, then make check)
CHECKED = [c for c in CHIPS if fresh_results(c) is not None]
DEFERRED = [c for c in CHIPS if c not in CHECKED]

_RUNS: dict = {}     # once per session, also when tests/conftest.py starts it early


def _launch(tmp_path_factory) -> dict:
    """Start the user's table from scratch (once; tests/conftest.py starts it with the session's
    other long runs, so that it shares the cores with them)."""
    if not _RUNS:
        root = tmp_path_factory.mktemp("lna_user")
        _RUNS["user"] = {"root": root,
                         "proc": _start(["--spec", str(CASE), "--budget", str(BUDGET)], root, root / "out")}
    return _RUNS


def _wait(r: dict) -> dict:
    if "proc" in r and "rc" not in r:
        r["rc"] = r["proc"].wait(timeout=5400)
        r["log"] = (r["root"] / "run.log").read_text()
    return r


@pytest.fixture(scope="session")
def chip_runs():
    """The chips this run checks (CHECKED): the fresh results `make lna-chips` left (fresh_results)."""
    return {chip: {"results": fresh_results(chip)} for chip in CHECKED}


@pytest.fixture(scope="session")
def chip_results(chip_runs):
    """view -> corner -> figures of each committed chip, from this run (tests/test_unmet.py)."""
    return {c: table.load_results(spec_mod.load(c), r["results"]) for c, r in chip_runs.items()}


def test_checked_and_deferred_chips():
    """Every committed chip is either checked here from fresh `make lna-chips` results or left to
    the main job, and the run's summary names the ones it left (tests/conftest.py)."""
    assert sorted(CHECKED + DEFERRED) == sorted(CHIPS) and not set(CHECKED) & set(DEFERRED)
    assert all((SPEC / f"{c}.yaml").is_file() and (DESIGNS / f"{c}.yaml").is_file() for c in CHIPS)


def test_fresh_chip_results_signed_off(chip_runs):
    """Each chip with fresh `make lna-chips` results (none on a clean checkout): layout DRC-clean
    and LVS-matching, and the run answered the committed table in the short form."""
    for chip, r in chip_runs.items():
        lay = json.loads((r["results"] / f"{chip}_layout.json").read_text())
        assert lay["drc"]["errors"] == 0 and lay["lvs"]["match"], (chip, lay)
        gen = json.loads((r["results"] / f"{chip}_gen.json").read_text())
        assert gen["spec_digest"] == g.spec_digest(spec_mod.load(chip)) and gen["form"] == "short", chip


def test_fresh_chips_meet_their_tables_or_list_them(chip_results):
    """The checker over every row, corner and view of each chip with fresh results: the failing
    checks are exactly the chip's entries in spec/unmet.yaml, and the figures are real
    (post-layout NF, gain, Monte Carlo)."""
    for chip, res in chip_results.items():
        _chip_meets(chip, res)


def _chip_meets(chip: str, res: dict) -> None:
    spec = spec_mod.load(chip)
    rows = table.evaluate(spec, res)
    assert len(rows) == table.expected(spec)
    new, stale = unmet.compare(rows, unmet.load(), [chip])
    assert not new and not stale, (sorted(new)[:5], sorted(stale)[:5])
    wrong, _ = unmet.differ(rows, unmet.load(), [chip])
    assert not wrong, wrong[:5]
    pex, sch = res["extracted"], res["schematic"]
    lim = {r["id"]: r["limit"] for r in spec["rows"]}
    assert 0.3 < pex["typ"]["nf_max_db"] < lim["nf_all"] and sch["typ"]["mc"]["runs"] >= 20
    assert min(c["s21_min_db"] for c in pex.values()) > lim["gain_s21"] - 3


@pytest.fixture(scope="module")
def user_run(tmp_path_factory):
    """`ixla lna` on the user's table from scratch, in its own build folder and output folder
    (started with the chips' runs)."""
    r = _wait(_launch(tmp_path_factory)["user"])
    r["run"] = subprocess.CompletedProcess(r["proc"].args, r["rc"], r["log"], r["log"])
    return r


def test_user_table_generated_and_signed_off(user_run):
    r = user_run["run"]
    assert r.returncode == 0, (r.stdout[-3000:], r.stderr[-1500:])
    out = r.stdout
    lines = out.splitlines()
    i = next(k for k, l in enumerate(lines) if "step 3, search" in l)
    j = next(k for k, l in enumerate(lines) if ": chosen " in l)
    steps = [l for l in lines[i:j] if "search [" in l]                 # step 3's candidates
    assert 1 <= len(steps) <= BUDGET, steps                   # bounded, a line per candidate
    assert all(f"/{BUDGET}]" in l for l in steps)
    assert "sizing by the DC-based noise method" in out and "bias [1/3]" in out
    assert "answers this table" not in out                  # from scratch


def test_user_layout_drc_lvs(user_run):
    res = user_run["root"] / "build" / "results"
    lay = json.loads((res / "lna_user_layout.json").read_text())
    assert lay["drc"]["errors"] == 0 and lay["lvs"]["match"], lay
    assert lay["cell"].startswith("lna_user_n")
    gds = user_run["root"] / "build" / "cells" / lay["cell"] / f"{lay['cell']}.gds"
    assert gds.is_file()


def test_user_table_met_by_the_checker(user_run):
    """The checker (ixla check) over every row, corner and view of the user's table: all pass."""
    res = user_run["root"] / "build" / "results"
    empty = user_run["root"] / "unmet_empty.yaml"
    empty.write_text("unmet: []\n")
    c = subprocess.run(IXLA + ["check", "--spec", str(CASE), "--results", str(res), "--unmet", str(empty), "--json"],
                       capture_output=True, text=True)
    rows = json.loads(c.stdout)["checks"]
    spec = spec_mod.load(path=CASE)
    from ixla.check.table import expected
    assert len(rows) == expected(spec)
    bad = [(x["row"], x["view"], x["corner"], x["value"]) for x in rows if not x["pass"]]
    assert not bad and c.returncode == 0, bad
    # real figures: the post-layout NF and gain, and the Monte Carlo on both netlists
    pex = json.loads((res / "lna_user_pex.json").read_text())["corners"]
    sch = json.loads((res / "lna_user_sch.json").read_text())["corners"]
    assert 0.3 < pex["typ"]["nf_max_db"] <= 1.6 and pex["slow"]["s21_min_db"] >= 12.0
    assert sch["typ"]["mc"]["runs"] >= 20 and pex["typ"]["mc"]["icc_std_a"] > 0


def test_user_design_record_and_note(user_run):
    out = user_run["root"] / "out"
    from ixla.blocks.lna.benches import design
    d = design(out / "lna_user.yaml")                     # validated by the design schema
    rec = d["record"]
    assert d["spec_digest"] == g.spec_digest(spec_mod.load(path=CASE))
    assert rec["sizing"]["n"] >= 8 and rec["sizing"]["table"] and rec["bias"]["rounds"]
    assert 1 <= len(rec["search"]) <= BUDGET
    assert "match_refit" in rec
    note = (out / "lna_user_design.md").read_text()
    assert "Why this N and IC" in note and f"N = {d['params']['n']}" in note
    # the hand figures stand beside the simulated ones
    assert "| NF typ (dB) |" in note and "Hand model against N" in note


def test_user_rerun_reuses_the_record(user_run, tmp_path):
    """A second run with an unchanged table does not search again (the record's digest)."""
    out = user_run["root"] / "out"
    spec = spec_mod.load(path=CASE)
    from ixla.blocks.lna.benches import design
    d = design(out / "lna_user.yaml")
    assert d["spec_digest"] == g.spec_digest(spec)
    # a changed limit changes the digest: the record no longer answers the table
    spec2 = dict(spec, rows=[dict(r, limit=r["limit"] + 0.5) if r["id"] == "nf_typ" else r for r in spec["rows"]])
    assert g.spec_digest(spec2) != d["spec_digest"]


def _files(root: Path) -> set:
    return set(root.rglob("*")) if root.exists() else set()


def _bad(tmp_path, edit, what):
    s = yaml.safe_load(CASE.read_text())
    edit(s)
    p = fc.write_damaged(tmp_path / "bad.yaml", yaml.safe_dump(s, allow_unicode=True),
                         f"the user's table (tests/cases/lna_user.yaml) with {what}", "ixla lna's refusal", "#")
    build, out = tmp_path / "build", tmp_path / "out"
    before = _files(tmp_path)
    r = subprocess.run(IXLA + ["lna", "--spec", str(p), "--out", str(out)], capture_output=True, text=True,
                       env=dict(os.environ, IXLA_BUILD=str(build)), timeout=300)
    err = r.stderr.strip()
    assert r.returncode == 2, (r.returncode, r.stdout[-500:], err[-500:])
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    assert _files(tmp_path) == before, sorted(map(str, _files(tmp_path) - before))   # nothing left behind
    return err


def _row(s, rid, **kw):
    for r in s["rows"]:
        if r["id"] == rid:
            r.update(kw)


def test_empty_band_refused(tmp_path):
    err = _bad(tmp_path, lambda s: s.update(band_hz=[2.2e9, 2.2e9]), "an empty band")
    assert "band_hz" in err


def test_current_below_the_noise_floor_refused(tmp_path):
    def edit(s):                           # GNSS's noise figure at a twentieth of its current
        _row(s, "supply_current", limit=0.2, brief=0.2)
        _row(s, "nf_typ", limit=0.9, brief=0.9)
    err = _bad(tmp_path, edit, "a supply current no N can make quiet enough")
    assert "supply_current 0.2 mA cannot meet nf_typ 0.9 dB" in err and "needs >=" in err


def test_supply_breaking_vce_refused(tmp_path):
    def edit(s):                           # +-10 % of 12 V: 2.4 V of spread over the cascode
        _row(s, "supply_v", limit=12.0, brief=12.0)
        s["corners"]["fast"] = {"hbt": "hbt_bcs", "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs",
                                "temp": -40, "supply": 1.1, "rc": "typ"}
    err = _bad(tmp_path, edit, "a supply whose corners break VCE")
    assert "supply_v 12 V breaks vce_max 1.5 V" in err


def test_missing_row_refused(tmp_path):
    err = _bad(tmp_path, lambda s: s.update(rows=[r for r in s["rows"] if r["id"] != "supply_v"]), "row supply_v missing")
    assert "supply_v" in err


@pytest.mark.parametrize("chip", ["lna_wb", "lna_gnss", "lna_2g4"])
def test_committed_records_answer_their_tables(chip):
    """Each committed chip record answers its table as it stands (so `make` reuses it, as the
    main job's runs did): stating the extraction's own interconnect RC (rc: typ) changed no
    digest; another RC at one corner, or another limit, would."""
    from ixla.check import spec as spec_mod
    sp = spec_mod.load(chip)
    rec = yaml.safe_load((DESIGNS / f"{chip}.yaml").read_text())
    assert g.spec_digest(sp) == rec["spec_digest"]
    other = dict(sp, corners={**sp["corners"], "slow": dict(sp["corners"]["slow"], rc="wcs")})
    assert g.spec_digest(other) != rec["spec_digest"]
    rows = [dict(r, limit=r["limit"] + 0.001) if i == 0 else r for i, r in enumerate(sp["rows"])]
    assert g.spec_digest(dict(sp, rows=rows)) != rec["spec_digest"]


@pytest.mark.parametrize("chip", ["lna_wb", "lna_gnss", "lna_2g4"])
def test_chip_tables_read_by_the_generator(chip):
    """Each chip's table names every row the generator designs to, with the brief's figures."""
    spec = spec_mod.load(chip)
    assert spec.get("family") == "lna"
    req = g.requirement(spec)
    g.feasibility(req, spec)
    rows = {r["id"]: r for r in spec["rows"]}
    assert all(r["limit"] == r["brief"] for r in rows.values())          # no limit changed to pass
    assert req.f_lo < req.f_hi and req.i_max_a > 0 and req.area_mm2 > 0
    assert (SPEC / f"{chip}.yaml").is_file()
