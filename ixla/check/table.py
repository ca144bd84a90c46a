"""Hold measured figures against the specification table.

Results are the benches' JSON files under build/results/: `<block>_sch.json` (schematic) and
`<block>_pex.json` (extracted), each {"corners": {"typ": {"<figure>": value, ...}, ...}}, and
`<block>_layout.json` with {"corners": {"layout": {"area": value}}}.  Each spec row names its
figure (`measure`, times `scale`).  Every row is printed for every corner it names and every
view; a missing measurement is a FAIL."""
from __future__ import annotations

import json
import math
from pathlib import Path

from ixla import BUILD
from ixla.check import spec as spec_mod

VIEWS = ("schematic", "extracted")
FILES = {"schematic": "sch", "extracted": "pex", "layout": "layout"}


def load_results(block: str, results_dir: Path) -> dict:
    out = {}
    for view, suffix in FILES.items():
        p = results_dir / f"{block}_{suffix}.json"
        if p.is_file():
            out[view] = json.loads(p.read_text()).get("corners", {})
    return out


def evaluate(spec: dict, results: dict) -> list[dict]:
    rows = []
    for r in spec["rows"]:
        views = ("layout",) if r["corners"] == ["layout"] else VIEWS
        for view in views:
            for corner in spec_mod.row_corners(spec, r):
                v = results.get(view, {}).get(corner, {}).get(r["measure"])
                ok = isinstance(v, (int, float)) and not math.isnan(v)
                if ok:
                    v = v * r.get("scale", 1.0)
                if ok:
                    margin = (v - r["limit"]) if r["kind"] == "min" else (r["limit"] - v)
                    passed = margin >= 0 if r["id"] != "stability" else margin > 0
                else:
                    margin, passed = None, False
                rows.append({"row": r["id"], "name": r["name"], "corner": corner, "view": view,
                             "value": v if ok else None, "unit": r["unit"], "limit": r["limit"],
                             "kind": r["kind"], "brief": r["brief"], "margin": margin,
                             "pass": passed})
    return rows


def format_table(rows: list[dict]) -> str:
    head = f"{'row':<16} {'view':<10} {'corner':<7} {'value':>10} {'limit':>11} {'brief':>11} {'margin':>9}  result"
    out = [head, "-" * len(head)]
    for x in rows:
        sign = ">=" if x["kind"] == "min" else "<="
        val = "missing" if x["value"] is None else f"{x['value']:.4g}"
        mar = "" if x["margin"] is None else f"{x['margin']:+.3g}"
        out.append(f"{x['row']:<16} {x['view']:<10} {x['corner']:<7} {val:>10} "
                   f"{sign + format(x['limit'], 'g'):>11} {sign + format(x['brief'], 'g'):>11} {mar:>9}  "
                   f"{'PASS' if x['pass'] else 'FAIL'} {x['unit']}")
    n_fail = sum(not x["pass"] for x in rows)
    out.append(f"{len(rows) - n_fail} passed, {n_fail} failed")
    return "\n".join(out)


def run_check(block: str = "lna", results_dir: Path | None = None, spec_path: Path | None = None):
    spec = spec_mod.load(block, spec_path)
    return evaluate(spec, load_results(block, results_dir or BUILD / "results"))
