"""Design of the LNA's stated external input match (ideal, lossless, fixed values) on the cell's
own two-port data: S-parameters and noise parameters (NFmin, Rn, Gamma_opt) of lna_n<N> from
ngspice `.sp` with noise, port 1 at IN through a DC block only, at every corner.  A ladder of
series/shunt L and C is cascaded with them exactly (ABCD; the ladder is lossless, so the cascade's
NF is the cell's F at the source impedance Zs' the ladder presents), and
scipy's SLSQP (multistart) minimises the worst typical NF over the band subject to S11 and
S21 limits at all corners together.  The result is checked by the benches (ixla.blocks.lna.benches).

    python -m ixla.blocks.lna.match [--s11 -11.3] [--s21 15.8] [--seed 0] [--pex build/cells/lna_n64/lna_n64.pex.spice]
        -> prints the ladder values (with --pex: worst case over the schematic and extracted cells)
"""
from __future__ import annotations

from dataclasses import asdict
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.lna import benches as lb
from ixla.blocks.lna.netlist import LnaParams, cell_name, write
from ixla.sim.ngspice import run_many

Z0 = 50.0
LADDER8 = ("series_l", "shunt_c", "series_l", "shunt_c", "series_l", "shunt_c", "shunt_l", "series_c")
# the stated match: three L-C low-pass sections and the DC block (LADDER8's extra shunt C and
# shunt L went to their bounds, 50 fF and 200 nH, i.e. out of the circuit, on the extracted cell)
LADDER6 = ("series_l", "shunt_c", "series_l", "shunt_c", "series_l", "series_c")
LADDERS = {6: LADDER6, 8: LADDER8}
BOUNDS = {"series_l": (0.1e-9, 30e-9), "shunt_c": (0.05e-12, 10e-12), "shunt_l": (0.5e-9, 200e-9),
          "series_c": (0.3e-12, 100e-12)}


def cell_twoport(params: LnaParams, vcc: float, corners=None, npts: int = 21, tag: str = "match",
                 netlist: Path | None = None, cell: str | None = None, chip=None,
                 band: tuple[float, float] | None = None) -> dict:
    """{corner: sp data} of the cell between 50 ohm ports (DC block at IN) over the band of the
    spec (spec/lna.yaml, or `chip`'s; `band` overrides it); the generated schematic unless
    `netlist` (e.g. the extracted lna_n<N>.pex.spice holding subckt `cell`) is given."""
    chip = lb._chip(chip)
    sp_ = chip.spec
    corners = corners or list(sp_["corners"])
    name = cell or cell_name(params.n, chip.block)
    if netlist is None:
        net = write(params.n, params.ic, outdir=BUILD / "cells" / f"{cell_name(params.n, chip.block)}_{tag}",
                    block=chip.block, **{k: v for k, v in asdict(params).items() if k not in ("n", "ic")})
    else:
        net = Path(netlist)
    band = [float(x) for x in (band or sp_["band_hz"])]
    calls = []
    for cn in corners:
        c = sp_["corners"][cn]
        calls.append(("sp_lna.cir", f"{chip.block}_{tag}_{cn}_twoport",
                      dict(netlist=net.resolve(), cell=name, corner=lb.corner_block(c), **lb.dut(params, name, chip.design),
                           temp=c["temp"], vcc=round(vcc * c["supply"], 4), iref=lb._iref(params, c),
                           match=lb.DC_BLOCK, fstart=band[0], fstop=band[1], npts=npts, sweep="lin")))
    return {cn: s.data("sp") for cn, s in zip(corners, run_many(calls))}


def cascade(d: dict, kinds, values):
    """S11 (dB), transducer gain (dB), NF (dB, at the circuit temperature as ngspice's .sp) and
    Zs' of ladder + cell, from the cell's two-port data d (arrays over frequency)."""
    w = 2 * np.pi * d["frequency"]
    s11, s21 = d["S_1_1"], d["S_2_1"]
    zin = Z0 * (1 + s11) / (1 - s11)
    a, b, c, dd = (np.ones_like(w, complex), np.zeros_like(w, complex), np.zeros_like(w, complex),
                   np.ones_like(w, complex))
    for k, v in zip(kinds, values):
        if k.startswith("series"):
            z = 1j * w * v if k.endswith("_l") else 1 / (1j * w * v)
            a, b, c, dd = a, a * z + b, c, c * z + dd
        else:
            y = 1 / (1j * w * v) if k.endswith("_l") else 1j * w * v
            a, b, c, dd = a + b * y, b, c + dd * y, dd
    zi = (a * zin + b) / (c * zin + dd)
    zs = (dd * Z0 + b) / (c * Z0 + a)              # source impedance seen by the cell
    gs = (zs - Z0) / (zs + Z0)
    gt = (1 - abs(gs) ** 2) * abs(s21) ** 2 / abs(1 - s11 * gs) ** 2
    fmin, rn, gopt = 10 ** (np.real(d["NFmin"]) / 10), np.real(d["Rn"]), d["SOpt"]
    f = fmin + 4 * rn / Z0 * abs(gs - gopt) ** 2 / ((1 - abs(gs) ** 2) * abs(1 + gopt) ** 2)
    return 20 * np.log10(abs((zi - Z0) / (zi + Z0))), 10 * np.log10(gt), 10 * np.log10(f), zs


def optimise(data: dict, kinds=LADDER6, s11_max=-11.3, s21_min=15.8, seed=0, starts=12, x0=None, *,
             figures=None, extra=None):
    """Ladder values minimising the worst typ NF with S11/S21 limits at every corner in data.
    data is {corner: sp data} or, for several views at once, {(view, corner): sp data}; the typ NF
    is then the worst over the views' typ corners.  Minimax as a smooth program: minimise t with
    NF_typ(f) <= t, S11(f) <= s11_max, S21(f) >= s21_min at every frequency and corner (SLSQP on
    log element values), from x0 (e.g. the stated match) and `starts` random points; the best
    feasible result wins.  Returns (values, worst typ NF) or raises ValueError when no start is
    feasible.  `figures(d, kinds, values)` -> (S11 dB, S21 dB, NF dB, ...) replaces the ideal
    `cascade` (e.g. ixla.blocks.lna.match_parts.figures: the ladder with lossy parts); `extra(values)`
    -> array adds constraints, each >= 0 where feasible (e.g. an NF bound on other cases)."""
    from scipy.optimize import minimize
    lo = np.log([BOUNDS[k][0] for k in kinds])
    hi = np.log([BOUNDS[k][1] for k in kinds])
    typ = [cn for cn in data if cn == "typ" or (isinstance(cn, tuple) and cn[-1] == "typ")]

    def parts(x):
        v = np.exp(x[:-1])
        nf, g = [], []
        for cn, d in data.items():
            s11, s21, nfc = (figures or cascade)(d, kinds, v)[:3]
            g += [s11_max - s11, s21 - s21_min]
            if cn in typ:
                nf.append(x[-1] - nfc)
        return np.concatenate(nf + g + ([np.atleast_1d(extra(v))] if extra else []))

    rng = np.random.default_rng(seed)
    inits = ([np.log(x0)] if x0 is not None else []) + [rng.uniform(lo, hi) for _ in range(starts)]
    best = None
    for xi in inits:
        xs = np.append(xi, 3.0)
        r = minimize(lambda x: x[-1], xs, method="SLSQP", constraints=[{"type": "ineq", "fun": parts}],
                     bounds=list(zip(lo, hi)) + [(0.0, 10.0)], options={"maxiter": 400, "ftol": 1e-9})
        if parts(r.x).min() > -1e-4 and (best is None or r.x[-1] < best[-1]):
            best = r.x
    if best is None:
        raise ValueError(f"no ladder {'/'.join(kinds)} meets S11 <= {s11_max} dB and S21 >= {s21_min} dB "
                         f"at every corner from {len(inits)} starts")
    return [float(v) for v in np.exp(best[:-1])], float(best[-1])


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.match", description=__doc__.split("\n\n")[0])
    ap.add_argument("--s11", type=float, default=-11.3, help="S11 limit in the optimisation (dB)")
    ap.add_argument("--s21", type=float, default=15.8, help="S21 floor in the optimisation (dB)")
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--ladder", type=int, choices=sorted(LADDERS), default=6, help="ladder elements")
    ap.add_argument("--pex", help="also fit the extracted netlist (e.g. build/cells/lna_n64/lna_n64.pex.spice): "
                                  "worst case over the schematic and extracted cells")
    ap.add_argument("--cell", help="subckt name in --pex (default lna_n<N>)")
    ap.add_argument("--corners", help="comma-separated corners of the fit (default: every corner of spec/lna.yaml)")
    a = ap.parse_args(argv)
    dsg = lb.design()
    pr = LnaParams(**dsg["params"])
    corners = a.corners.split(",") if a.corners else None
    data = cell_twoport(pr, dsg["vcc"], corners=corners)
    if a.pex:
        data = {("sch", cn): d for cn, d in data.items()}
        data.update({("pex", cn): d for cn, d in
                     cell_twoport(pr, dsg["vcc"], corners=corners, tag="match_pex", netlist=Path(a.pex),
                                  cell=a.cell).items()})
    kinds = LADDERS[a.ladder]
    x0 = [e["value"] for e in dsg["match"]] if [e["kind"] for e in dsg["match"]] == list(kinds) else None
    v, cost = optimise(data, kinds, a.s11, a.s21, a.seed, x0=x0)
    print("match:")
    for k, x in zip(kinds, v):
        print(f"  - {{kind: {k + ',':9s} value: {x:.4g}}}")
    for cn, d in data.items():
        s11, s21, nf, _ = cascade(d, kinds, v)
        cn = "/".join(cn) if isinstance(cn, tuple) else cn
        print(f"# {cn}: S11 <= {s11.max():.2f} dB  S21 >= {s21.min():.2f} dB  NF(.sp) <= {nf.max():.3f} dB")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.blocks.lna.match", main))
