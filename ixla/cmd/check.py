"""Hold the measured figures against the specification table (every row, corner and view)."""
from __future__ import annotations

import json
from pathlib import Path

from ixla.check.table import format_table, run_check


def add_arguments(p):
    p.add_argument("--block", default="lna")
    p.add_argument("--results", type=Path, default=None, help="folder of result JSON files")
    p.add_argument("--spec", type=Path, default=None, help="spec YAML (default spec/<block>.yaml)")
    p.add_argument("--json", action="store_true")


def run(args):
    rows = run_check(args.block, args.results, args.spec)
    print(json.dumps(rows, indent=1) if args.json else format_table(rows))
    return 0 if all(r["pass"] for r in rows) else 1
