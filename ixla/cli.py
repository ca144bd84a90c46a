"""`ixla` command line.  Each subcommand lives in the module that does its job;
this file only parses arguments and turns known errors into one line and a non-zero exit."""
from __future__ import annotations

import argparse
import sys

from ixla.errors import UsageError
from ixla.kit import KitError
from ixla.sim.ngspice import SimError


COMMANDS = (("noise", "ixla.cmd.noise"), ("size", "ixla.cmd.size"), ("char", "ixla.cmd.char"),
            ("array", "ixla.blocks.array.cmd"), ("check", "ixla.cmd.check"),
            ("datasheet", "ixla.cmd.datasheet"), ("release", "ixla.cmd.release"))


def _commands():
    """(name, module) of each subcommand; a module has add_arguments(parser) and run(args)."""
    import importlib
    return [(name, importlib.import_module(mod)) for name, mod in COMMANDS]


class _Parser(argparse.ArgumentParser):
    """argparse, but a bad argument is one line on stderr and exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} -h)\n")


def main(argv: list[str] | None = None) -> int:
    ap = _Parser(prog="ixla", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    table = {}
    for name, mod in _commands():
        p = sub.add_parser(name, help=(mod.__doc__ or "").strip().splitlines()[0])
        mod.add_arguments(p)
        table[name] = mod
    args = ap.parse_args(argv)
    try:
        return table[args.cmd].run(args) or 0
    except (UsageError, KitError, SimError) as e:
        print(f"ixla {args.cmd}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
