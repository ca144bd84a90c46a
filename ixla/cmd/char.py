"""Characterise the npn13G2 unit and check the noise method against ngspice (plots, report)."""
from __future__ import annotations

from pathlib import Path

from ixla.device import report as char_report


def add_arguments(p):
    p.add_argument("--short", action="store_true", help="typ/27 C only, two agreement points")
    p.add_argument("--out", type=Path, default=None, help="folder of the report and its img/ (default docs/)")


def run(args):
    char_report.write_report(short=args.short, out_dir=args.out)
