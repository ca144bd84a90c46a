"""Hold the measured figures against the specification tables (every row, corner and view)."""
from __future__ import annotations

import json
from pathlib import Path

from ixla.check import spec as spec_mod
from ixla.check import unmet
from ixla.check.table import format_table, run_check


def add_arguments(p):
    p.add_argument("--block", default=None, help="one block (default: every block with a spec/<block>.yaml)")
    p.add_argument("--results", type=Path, default=None, help="folder of result JSON files")
    p.add_argument("--spec", type=Path, default=None, help="a spec YAML file instead of spec/<block>.yaml")
    p.add_argument("--unmet", type=Path, default=None, help="the unmet list (default spec/unmet.yaml)")
    p.add_argument("--json", action="store_true")
    p.add_argument("--datasheets", type=Path, default=None,
                   help="also fail when a committed datasheet or one of its plots differs from the fresh "
                        "one in this folder (make datasheet writes build/docs/)")


def run(args):
    """Exit 0 when every FAIL stands in the unmet list, every listed entry still fails and its
    listed value is the measured figure (ixla.check.unmet.VALUE_REL) (and, with --datasheets,
    every committed datasheet and plot is the one the fresh results give)."""
    if args.spec:                          # a spec file names its own block
        spec = spec_mod.load(path=args.spec)
        blocks = [spec["block"]]
    else:
        blocks = [args.block] if args.block is not None else spec_mod.blocks()
    entries = unmet.load(args.unmet)
    rows = []
    for b in blocks:
        rows += run_check(b, args.results, args.spec)
    new, stale = unmet.compare(rows, entries, blocks)
    wrong, _ = unmet.differ(rows, entries, blocks)     # the checks are the spec's: an entry outside them is in `stale`
    stale_ds = []
    if args.datasheets is not None:
        from ixla.check import datasheet
        stale_ds = [w for w in (datasheet.stale(b, args.datasheets) for b in blocks) if w]
    if args.json:
        print(json.dumps({"checks": rows, "not_listed": sorted(new), "listed_but_pass": sorted(stale),
                          "listed_value_differs": wrong, "stale_datasheets": stale_ds}, indent=1))
    else:
        listed = unmet.keys(entries)
        for b in blocks:
            print(f"== {b}")
            print(format_table([r for r in rows if r["block"] == b], listed))
        for k in sorted(new):
            print("FAIL not in the unmet list: " + " ".join(k))
        for k in sorted(stale):
            print("unmet entry that no longer fails (remove it): " + " ".join(k))
        for w in wrong:
            print("unmet entry with a stale value: " + w)
        for w in stale_ds:
            print("stale datasheet: " + w)
        print(unmet.describe([e for e in entries if e["block"] in blocks], unmet.load_unbuilt(args.unmet)))
    return 1 if new or stale or wrong or stale_ds else 0
