"""The spec checker at the edge of every limit (issue 20).

Generated from every spec/<block>.yaml, so a new block's table is covered without new code: for
each row, at each view and corner it holds at, a figure just inside the limit passes, one just
past it fails, and one exactly at it passes for a plain min/max row and fails for a `strict` row.
"Just" is 1e-6 of the limit (at least 1e-6 of the row's unit): far below any figure's
resolution, so a checker that rounded, took min for max, or compared with the wrong sign or the
wrong equality would fail here.  The stored figure is the limit divided by the row's `scale`
(the checker multiplies it back), chosen so that it lands on the limit exactly.

Then `ixla check` (the command make runs) on a whole table: every figure just inside exits 0,
one figure just past exits 1 and names the check."""
from __future__ import annotations

import copy
import json
import math
import subprocess
import sys

import pytest

from ixla.check import spec as spec_mod
from ixla.check.table import evaluate

BLOCKS = spec_mod.blocks()
SPECS = {b: spec_mod.load(b) for b in BLOCKS}          # read once; the tests only read them
ROWS = [(b, r["id"]) for b in BLOCKS for r in SPECS[b]["rows"]]


def step(limit: float) -> float:
    return 1e-6 * max(1.0, abs(limit))


def stored(target: float, scale: float) -> float:
    """A figure x with x * scale == target exactly (the checker's own product), or the nearest."""
    x = target / scale
    for _ in range(4):
        y = x * scale
        if y == target:
            return x
        x = math.nextafter(x, math.inf if y < target else -math.inf)
    return target / scale


def figure(row: dict, where: str) -> float:
    """The checked value (after scale) just inside, at, or just past the row's limit."""
    d = step(row["limit"])
    sign = {"inside": 1, "at": 0, "past": -1}[where] * (1 if row["kind"] == "min" else -1)
    return row["limit"] + sign * d


def results_for(spec: dict, rows: list[dict], value_of) -> dict:
    """view -> corner -> {measure: stored figure} for `rows`, value_of(row) giving the checked value."""
    out: dict = {}
    for r in rows:
        for view in spec_mod.row_views(spec, r):
            for corner in spec_mod.row_corners(spec, r):
                out.setdefault(view, {}).setdefault(corner, {})[r["measure"]] = \
                    stored(value_of(r), r.get("scale", 1.0))
    return out


@pytest.mark.parametrize("block,row_id", ROWS, ids=[f"{b}-{r}" for b, r in ROWS])
@pytest.mark.parametrize("where", ["inside", "at", "past"])
def test_row_edge(block, row_id, where):
    spec = SPECS[block]
    row = next(r for r in spec["rows"] if r["id"] == row_id)
    one = dict(spec, rows=[row])
    checks = evaluate(one, results_for(one, [row], lambda r: figure(r, where)))
    n = len(spec_mod.row_views(spec, row)) * len(spec_mod.row_corners(spec, row))
    assert len(checks) == n > 0
    want = {"inside": True, "past": False, "at": not row.get("strict")}[where]
    wrong = [(c["view"], c["corner"], c["value"], c["margin"]) for c in checks if c["pass"] is not want]
    assert not wrong, (f"{block}.{row_id} ({row['kind']}{', strict' if row.get('strict') else ''}, "
                       f"limit {row['limit']}) {where}: expected {'PASS' if want else 'FAIL'} at {wrong[:3]}")
    for c in checks:                      # the margin's sign says the same, in the row's own unit
        assert c["margin"] == pytest.approx(figure(row, where) - row["limit"] if row["kind"] == "min"
                                            else row["limit"] - figure(row, where), abs=1e-9 * max(1, abs(row["limit"])))


def test_every_kind_is_covered():
    """The spec files hold min rows, max rows, strict rows, scaled rows and a layout-view row,
    so the edges above cover each kind (a kind that vanished from every table would go unnoticed)."""
    rows = [r for b in BLOCKS for r in SPECS[b]["rows"]]
    assert {r["kind"] for r in rows} == {"min", "max"}
    assert any(r.get("strict") for r in rows)
    assert any(r.get("scale", 1.0) != 1.0 for r in rows)
    assert any(r.get("views") == ["layout"] for r in rows)
    assert {"lna", "adc"} <= set(BLOCKS) and len(BLOCKS) >= 5


def _inside_everywhere(spec: dict) -> dict:
    """Every row's figure just inside; rows sharing a figure (same view, corner, measure) get the
    strictest of their limits, moved inside by the larger step."""
    out = {}
    for r in spec["rows"]:
        for view in spec_mod.row_views(spec, r):
            for corner in spec_mod.row_corners(spec, r):
                k = (view, corner, r["measure"])
                v = figure(r, "inside")
                if k in out:
                    v = max(out[k][0], v) if r["kind"] == "min" else min(out[k][0], v)
                out[k] = (v, r.get("scale", 1.0))
    res: dict = {}
    for (view, corner, m), (v, s) in out.items():
        res.setdefault(view, {}).setdefault(corner, {})[m] = stored(v, s)
    return res


@pytest.mark.parametrize("block", BLOCKS)
def test_check_command_at_the_edge(block, tmp_path):
    """`ixla check --block B`: exit 0 with every figure just inside; exit 1 with the first row's
    figure at its first corner just past, and that check named FAIL."""
    spec = SPECS[block]
    (tmp_path / "unmet.yaml").write_text("unmet: []\nunbuilt: []\n")
    res = _inside_everywhere(spec)

    def run(res):
        d = tmp_path / "results"
        d.mkdir(exist_ok=True)
        for view, suffix in spec["views"].items():
            (d / f"{block}_{suffix}.json").write_text(json.dumps({"corners": res.get(view, {})}))
        return subprocess.run([sys.executable, "-m", "ixla", "check", "--block", block, "--results", str(d),
                               "--unmet", str(tmp_path / "unmet.yaml")], capture_output=True, text=True)

    p = run(res)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    r = spec["rows"][0]
    view, corner = spec_mod.row_views(spec, r)[0], spec_mod.row_corners(spec, r)[0]
    bad = copy.deepcopy(res)
    bad[view][corner][r["measure"]] = stored(figure(r, "past"), r.get("scale", 1.0))
    p = run(bad)
    assert p.returncode == 1, p.stdout[-2000:]
    assert f"FAIL not in the unmet list: {block} {r['id']} {corner} {view}" in p.stdout
