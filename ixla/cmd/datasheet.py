"""Write a block's datasheet (its spec's datasheet.path) from the measured results."""
from pathlib import Path

from ixla.check import datasheet
from ixla.check import spec as spec_mod


def add_arguments(p):
    p.add_argument("--block", default=None, help="one block (default: every block with a spec)")
    p.add_argument("--results", type=Path, default=None, help="folder of result JSON files")


def run(args):
    for b in [args.block] if args.block is not None else spec_mod.blocks():
        print(datasheet.write(b, args.results))
