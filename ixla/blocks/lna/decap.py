"""The on-chip VCC decoupling of an LNA against its package: stability factor mu of the packaged
cell over 0.05-20 GHz for decoupling capacitors with and without a damping resistor
(docs/lna_design.md, decoupling).

The supply's bond wires (L_VCC, ixla.blocks.lna.package) and the decoupling capacitor C form a
tank at f0 = 1 / (2 pi sqrt(L_VCC C)) whose impedance, seen from the die's VCC, peaks at about
Z0^2 / R with Z0 = sqrt(L_VCC / C) and R the loop's series resistance; a series resistor near Z0
flattens it.  The sweep runs the stability bench of benches.characterize (sp_lna.cir behind a DC
block, the design's package model) on the design with each (cdec, rdec) in its place.

    python -m ixla.blocks.lna.decap [--corners typ,slow,fast] [--points 40]
        -> one line per (cdec, rdec): mu_min and the frequency of the minimum at each corner
"""
from __future__ import annotations

import argparse
import copy
import math
from dataclasses import asdict

import numpy as np

from ixla import BUILD
from ixla.blocks.lna import benches as lb, package
from ixla.blocks.lna.netlist import LnaParams, cell_name, write
from ixla.sim.ngspice import run_many

# (cdec F, rdec ohm): none, undamped, damped near sqrt(L/C) at 2..10 pF
CASES = ((0.0, 0.0), (10e-12, 0.0), (2e-12, 20.0), (3e-12, 15.0), (4e-12, 12.0), (6e-12, 10.0),
         (8e-12, 9.0), (10e-12, 8.0))


def sweep(cases=CASES, corners=("typ", "slow", "fast"), npts: int = 40, chip=None) -> list[dict]:
    """[{cdec, rdec, f0_hz, z0_ohm, corners: {corner: (mu_min, f_at_min_hz)}}] for the design
    (the block lna by default) with each (cdec, rdec)."""
    chip = lb._chip(chip)
    dsg = chip.design
    pkg = dsg.get("package")
    if pkg is None:
        raise ValueError(f"{chip.block}: the design states no package model")
    l_vcc = package.pin_model(pkg, "VCC")["l"]
    calls, index = [], []
    for k, (c, r) in enumerate(cases):
        p = LnaParams(**dict(dsg["params"], cdec=c, rdec=r))
        cell = cell_name(p.n, chip.block)
        net = write(p.n, p.ic, outdir=BUILD / "cells" / f"{cell}_decap_{k}", block=chip.block,
                    **{a: v for a, v in asdict(p).items() if a not in ("n", "ic")})
        for cn in corners:
            cc = chip.spec["corners"][cn]
            calls.append(("sp_lna.cir", f"{chip.block}_decap_{k}_{cn}",
                          dict(netlist=net.resolve(), cell=cell, corner=lb.corner_block(cc), temp=cc["temp"],
                               vcc=lb._vcc(dsg, cc), iref=lb._iref(p, cc), match=lb.DC_BLOCK, sweep="dec",
                               npts=npts, fstart=0.05e9, fstop=20e9, **lb.dut(p, cell, dsg))))
            index.append((k, cn))
    out = [{"cdec": c, "rdec": r, "f0_hz": 1 / (2 * math.pi * math.sqrt(l_vcc * c)) if c else None,
            "z0_ohm": math.sqrt(l_vcc / c) if c else None, "corners": {}} for c, r in cases]
    for (k, cn), sim in zip(index, run_many(calls)):
        d = sim.data("sp")
        mu = lb.mu_k(d["S_1_1"], d["S_1_2"], d["S_2_1"], d["S_2_2"])[0]
        i = int(np.argmin(mu))
        out[k]["corners"][cn] = (float(mu[i]), float(np.real(d["frequency"][i])))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.decap", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--points", type=int, default=40, help="points per decade, 0.05-20 GHz")
    a = ap.parse_args(argv)
    rows = sweep(corners=tuple(a.corners.split(",")), npts=a.points)
    print("| CDEC (pF) | RDEC (ohm) | f0 (GHz) | sqrt(L/C) (ohm) | " + " | ".join(f"mu min at {c} (GHz)" for c in rows[0]["corners"]) + " |")
    print("|---|---|---|---|" + "---|" * len(rows[0]["corners"]))
    for r in rows:
        f0 = f"{r['f0_hz'] / 1e9:.2f}" if r["f0_hz"] else "-"
        z0 = f"{r['z0_ohm']:.1f}" if r["z0_ohm"] else "-"
        print(f"| {r['cdec'] * 1e12:g} | {r['rdec']:g} | {f0} | {z0} | "
              + " | ".join(f"{m:.3f} ({f / 1e9:.2f})" for m, f in r["corners"].values()) + " |")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.blocks.lna.decap", main))
