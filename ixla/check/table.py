"""Hold measured figures against a block's specification table.

Results are the benches' JSON files build/results/<block>_<suffix>.json, one per view named in
the spec's `views` (e.g. schematic: sch, extracted: pex, layout: layout), each
{"corners": {"<corner>": {"<figure>": value, ...}, ...}}.  Each spec row names its figure
(`measure`, times `scale`).  Every row is evaluated for every corner and view it names, so the
number of checks is fixed by the spec alone (`expected`); a missing or non-finite measurement is
a FAIL, and a results file that cannot be read is one clear error naming it."""
from __future__ import annotations

import json
import math
from pathlib import Path

from ixla import BUILD
from ixla.check import spec as spec_mod
from ixla.errors import UsageError


def load_results(spec: dict, results_dir: Path) -> dict:
    """view -> {corner -> figures} for each view whose results file exists."""
    out = {}
    for view, suffix in spec["views"].items():
        p = Path(results_dir) / f"{spec['block']}_{suffix}.json"
        if p.is_file():
            try:
                d = json.loads(p.read_text())
            except (OSError, ValueError) as e:          # ValueError: bad JSON or not UTF-8 text
                raise UsageError(f"results {p}: unreadable ({e}); rerun the bench that writes it") from None
            if not isinstance(d, dict) or not isinstance(d.get("corners"), dict):
                raise UsageError(f"results {p}: no 'corners' mapping")
            bad = next((c for c, f in d["corners"].items() if not isinstance(f, dict)), None)
            if bad is not None:
                raise UsageError(f"results {p}: corners.{bad}: must map figures to values, got "
                                 f"{type(d['corners'][bad]).__name__}; rerun the bench that writes it")
            out[view] = d["corners"]
    return out


def figure(results: dict, view: str, corner: str, measure: str):
    """The figure `measure` of results[view][corner], or None where any level is absent or not
    a mapping (evaluate judges None a FAIL)."""
    per_view = results.get(view) if isinstance(results, dict) else None
    per_corner = per_view.get(corner) if isinstance(per_view, dict) else None
    return per_corner.get(measure) if isinstance(per_corner, dict) else None


def expected(spec: dict) -> int:
    """How many (row, corner, view) checks the table asks for."""
    return sum(len(spec_mod.row_corners(spec, r)) * len(spec_mod.row_views(spec, r)) for r in spec["rows"])


def evaluate(spec: dict, results: dict) -> list[dict]:
    """One check per (row, view, corner) the spec names; a figure that is missing, not a number
    or not finite is a FAIL with value None (never a pass, never skipped)."""
    rows = []
    for r in spec["rows"]:
        for view in spec_mod.row_views(spec, r):
            for corner in spec_mod.row_corners(spec, r):
                v = figure(results, view, corner, r["measure"])
                ok = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                if ok:
                    v = v * r.get("scale", 1.0)
                    margin = (v - r["limit"]) if r["kind"] == "min" else (r["limit"] - v)
                    passed = margin > 0 if r.get("strict") else margin >= 0
                else:
                    margin, passed = None, False
                rows.append({"block": spec["block"], "row": r["id"], "name": r["name"], "corner": corner,
                             "view": view, "value": v if ok else None, "unit": r["unit"],
                             "limit": r["limit"], "kind": r["kind"], "brief": r.get("brief"),
                             "margin": margin, "pass": passed})
    if len(rows) != expected(spec):     # cannot happen by construction; a guard against edits
        raise AssertionError(f"{len(rows)} checks evaluated, {expected(spec)} expected")
    return rows


def format_table(rows: list[dict], unmet: set | None = None) -> str:
    unmet = unmet or set()
    cw = max([7] + [len(x["corner"]) for x in rows])
    head = f"{'row':<16} {'view':<10} {'corner':<{cw}} {'value':>10} {'limit':>11} {'brief':>11} {'margin':>9}  result"
    out = [head, "-" * len(head)]
    for x in rows:
        sign = ">=" if x["kind"] == "min" else "<="
        val = "missing" if x["value"] is None else f"{x['value']:.4g}"
        mar = "" if x["margin"] is None else f"{x['margin']:+.3g}"
        res = "PASS" if x["pass"] else ("FAIL (unmet list)" if key(x) in unmet else "FAIL")
        out.append(f"{x['row']:<16} {x['view']:<10} {x['corner']:<{cw}} {val:>10} "
                   f"{sign + format(x['limit'], 'g'):>11} {('—' if x['brief'] is None else sign + format(x['brief'], 'g')):>11} {mar:>9}  "
                   f"{res} {x['unit']}")
    n_fail = sum(not x["pass"] for x in rows)
    out.append(f"{len(rows) - n_fail} passed, {n_fail} failed, of {len(rows)} checks")
    return "\n".join(out)


def key(x: dict) -> tuple:
    """The identity of one check: (block, row, corner, view)."""
    return (x["block"], x["row"], x["corner"], x["view"])


def run_check(block: str = "lna", results_dir: Path | None = None, spec_path: Path | None = None):
    spec = spec_mod.load(block, spec_path)
    return evaluate(spec, load_results(spec, results_dir or BUILD / "results"))
