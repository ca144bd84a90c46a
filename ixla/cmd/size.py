"""Choose N and IC so that Re(Zsopt) sits near 50 ohm under a current budget."""
from __future__ import annotations

from ixla import jsonout
from ixla.device import hbt_noise, sizing
from ixla.cmd.common import add_bias_args, check_bias, fmt_table


def add_arguments(p):
    p.add_argument("--freq", type=float, required=True, help="frequency, Hz")
    p.add_argument("--ic-max", type=float, required=True, help="collector-current budget, A")
    add_bias_args(p)
    p.add_argument("--json", action="store_true", help="print one JSON object")


def run(args):
    check_bias(args)
    from ixla.errors import UsageError
    try:
        hbt_noise.validate(1, 1e-4, args.freq, args.corner, args.temp)
        best = sizing.choose(args.freq, args.ic_max, args.corner, args.temp)
    except ValueError as e:
        raise UsageError(str(e)) from None
    r = hbt_noise.point(best["n"], best["ic_a"], args.freq, args.corner, args.temp, args.vce)
    r["ropt_target_met"] = best["ropt_target_met"]
    r["ic_max_a"] = args.ic_max
    r["n_max"] = sizing.N_MAX
    if "n_capped" in best:
        r["n_capped"] = best["n_capped"]
    print(jsonout.dumps(r) if args.json else fmt_table(r))
