"""Generate a signed-off LNA from a receiver's requirement (spec/<chip>.yaml, family: lna)."""
from __future__ import annotations

from pathlib import Path


def add_arguments(p):
    p.add_argument("--spec", type=Path, required=True, help="the chip's table, e.g. spec/lna_gnss.yaml")
    p.add_argument("--form", choices=["short", "long"], default="short",
                   help="bench form of the sign-off (short: CI grids, 20 Monte Carlo runs)")
    p.add_argument("--search", action="store_true",
                   help="search again even when the design record answers this table")
    p.add_argument("--budget", type=int, default=None, help="most simulated candidates in the search (default 14)")
    p.add_argument("--no-datasheet", action="store_true", help="stop before the datasheet")
    p.add_argument("--out", type=Path, default=None,
                   help="folder for the design record and the design note (default: "
                        "ixla/blocks/lna/designs/ and docs/)")


def run(args):
    """Exit 0 when every row is met or stands in spec/unmet.yaml with its measured value (and every
    listed entry of the chip still fails), 1 otherwise (each row not met printed with its best figure), 2 on a
    requirement that cannot be met at all (one line, nothing written)."""
    from ixla.errors import UsageError
    from ixla.blocks.lna import generator as g
    from ixla.check import unmet
    from ixla.check.table import key
    if not args.spec.is_file():
        raise UsageError(f"spec {args.spec}: no such file")
    budget = g.SEARCH_MAX if args.budget is None else args.budget
    if not 1 <= budget <= 60:
        raise UsageError(f"--budget {budget}: must be 1..60 simulated candidates")
    res = g.generate(args.spec, form=args.form, force_search=args.search, budget=budget,
                     datasheet=not args.no_datasheet, designs=args.out, docs=args.out)
    listed = unmet.keys(unmet.load(), [res["block"]])
    failing = {key(r) for r in res["failing"]}
    for r in res["failing"]:
        tag = "listed in spec/unmet.yaml" if key(r) in listed else "NOT in spec/unmet.yaml"
        print(f"{res['block']}: not met: {r['row']} ({r['view']}, {r['corner']}): best {r['value']} "
              f"{r['unit']} vs limit {r['limit']} [{tag}]")
    for k in sorted(listed - failing):
        print(f"{res['block']}: spec/unmet.yaml lists {' '.join(k)}, which passes now (remove it)")
    wrong, _ = unmet.differ(res["failing"], unmet.load(), [res["block"]])
    for line in wrong:
        print(f"{res['block']}: spec/unmet.yaml: {line}")
    return 1 if (failing - listed) or (listed - failing) or wrong else 0
