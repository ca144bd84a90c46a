"""Argument helpers shared by the device subcommands."""
from __future__ import annotations

from ixla.device.characterize import CORNERS, VCE_BIAS


def add_bias_args(p):
    p.add_argument("--corner", default="typ", help=f"HBT corner: {'|'.join(CORNERS)}")
    p.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    p.add_argument("--vce", type=float, default=VCE_BIAS, help="collector-emitter voltage, V")


def check_bias(args):
    from ixla.errors import UsageError
    if args.corner not in CORNERS:
        raise UsageError(f"unknown corner '{args.corner}' (use one of {', '.join(CORNERS)})")
    if not 0.2 <= args.vce <= 1.6:
        raise UsageError(f"VCE {args.vce} V outside 0.2..1.6 V (vce_max of npn13G2 is 1.6 V)")


def fmt_table(r: dict) -> str:
    def f(v):
        if isinstance(v, float):
            return f"{v:.4g}"
        if isinstance(v, list):
            return "[" + ", ".join(f(x) for x in v) + "]"
        return str(v)
    w = max(map(len, r))
    return "\n".join(f"{k:<{w}}  {f(v)}" for k, v in r.items())
