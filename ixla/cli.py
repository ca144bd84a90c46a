"""Ixla: signed-off SiGe HBT front-end blocks for IHP SG13G2 (arrays, LNA, ADC leaf cells).

Each subcommand's --help tells what it does; `make help` lists the flow's targets."""
from __future__ import annotations

import argparse
import sys



COMMANDS = (("noise", "ixla.cmd.noise"), ("size", "ixla.cmd.size"), ("char", "ixla.cmd.char"),
            ("array", "ixla.blocks.array.cmd"), ("check", "ixla.cmd.check"),
            ("datasheet", "ixla.cmd.datasheet"), ("release", "ixla.cmd.release"), ("lna", "ixla.cmd.lna"))


def _commands():
    """(name, module) of each subcommand; a module has add_arguments(parser) and run(args)."""
    import importlib
    return [(name, importlib.import_module(mod)) for name, mod in COMMANDS]


class _Parser(argparse.ArgumentParser):
    """argparse, but a bad argument is one line on stderr and exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} -h)\n")


def main(argv: list[str] | None = None) -> int:
    ap = _Parser(prog="ixla", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    table = {}
    for name, mod in _commands():
        p = sub.add_parser(name, help=(mod.__doc__ or "").strip().splitlines()[0])
        mod.add_arguments(p)
        table[name] = mod
    args = ap.parse_args(argv)
    from ixla.entry import run_main
    return run_main(f"ixla {args.cmd}", lambda _: table[args.cmd].run(args))


if __name__ == "__main__":
    sys.exit(main())
