"""Write a block's datasheet and its plots from the measured results under build/docs/
(--out), or publish the fresh ones into docs/ (--publish: only where they differ)."""
from pathlib import Path

from ixla.check import datasheet
from ixla.check import spec as spec_mod


def add_arguments(p):
    p.add_argument("--block", default=None, help="one block (default: every block with a spec)")
    p.add_argument("--results", type=Path, default=None, help="folder of result JSON files")
    p.add_argument("--out", type=Path, default=None, help="where to write (default build/docs/)")
    p.add_argument("--publish", action="store_true",
                   help="copy the fresh datasheets (build/docs/ or --out) and their plots into docs/ where they differ")


def run(args):
    for b in [args.block] if args.block is not None else spec_mod.blocks():
        if args.publish:
            wrote = datasheet.publish(b, args.out)
            print(f"{b}: " + (", ".join(str(p) for p in wrote) if wrote else "docs/ already holds the fresh datasheet"))
        else:
            print(datasheet.write(b, args.results, out=args.out))
