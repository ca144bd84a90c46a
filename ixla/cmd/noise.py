"""Noise parameters of an N-unit npn13G2 array at a total IC (eqs. (1)-(2), 2022 paper)."""
from __future__ import annotations

from ixla import jsonout
from ixla.device import hbt_noise
from ixla.cmd.common import add_bias_args, check_bias, fmt_table


def add_arguments(p):
    p.add_argument("--n", type=int, required=True,
                   help=f"number of parallel units (1..{hbt_noise.N_MAX}, the arrays the tiler builds)")
    p.add_argument("--ic", type=float, required=True, help="total collector current, A")
    p.add_argument("--freq", type=float, required=True, help="frequency, Hz")
    add_bias_args(p)
    p.add_argument("--json", action="store_true", help="print one JSON object")


def run(args):
    check_bias(args)
    from ixla.errors import UsageError
    try:
        hbt_noise.validate(args.n, args.ic, args.freq, args.corner, args.temp)
    except ValueError as e:
        raise UsageError(str(e)) from None
    r = hbt_noise.point(args.n, args.ic, args.freq, args.corner, args.temp, args.vce)
    print(jsonout.dumps(r) if args.json else fmt_table(r))
