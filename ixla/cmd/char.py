"""Characterise the npn13G2 unit and check the noise method against ngspice (plots, report)."""
from __future__ import annotations

from ixla.device import report as char_report


def add_arguments(p):
    p.add_argument("--short", action="store_true", help="typ/27 C only, two agreement points")


def run(args):
    char_report.write_report(short=args.short)
