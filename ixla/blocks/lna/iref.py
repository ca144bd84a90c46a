"""Supply current of lna_n<N> against its reference current IREF, at every corner.

The chip's bias generator sources IREF into the IREF pin; the mirror sets the input array's
current to N·IREF.  This runs the operating-point bench (benches/op_lna.cir) at IREF scaled by
SCALES around the design's IC/N at each corner of spec/lna.yaml and writes
build/results/lna_iref.json: {corner: {"iref_a": [...], "supply_current_a": [...] (VCC + IREF),
"vcc_current_a": [...], "vce_max_v": [...]}}.

    python -m ixla.blocks.lna.iref [--netlist F --cell C --view pex]
"""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

from ixla import BUILD
from ixla.blocks.lna import benches as lb
from ixla.blocks.lna.netlist import LnaParams, cell_name, write
from ixla.sim.ngspice import run_many

SCALES = (0.5, 0.75, 0.85, 1.0, 1.15, 1.25, 1.5)
# The IREF pin's stated window (docs/lna_design.md, bias interface): the source must hold
# 125 uA within +-15 % at every temperature and supply, its drift included (so a tempco within
# +-900 ppm/K about 27 C for a source trimmed to nominal).  Every row is signed off at the
# window's ends at the corners where each end hurts (spec/lna.yaml slow_iref_lo, fast_iref_hi).
WINDOW = (0.85, 1.15)


def iref_corners(spec: dict) -> list[str]:
    """The spec's own named corners without a bias factor (not the IREF window's ends, not
    the PVT matrix corners that join them)."""
    return [cn for cn in spec.get("_named_corners", spec["corners"]) if "bias" not in spec["corners"][cn]]


def sweep(netlist: Path | None = None, cell: str | None = None, view: str = "sch", chip=None) -> dict:
    chip = lb._chip(chip)
    dsg, sp_ = chip.design, chip.spec
    params = LnaParams(**dsg["params"])
    if netlist is None:
        netlist = write(params.n, params.ic, block=chip.block,
                        **{k: v for k, v in asdict(params).items() if k not in ("n", "ic")})
    cell = cell or cell_name(params.n, chip.block)
    match = lb.match_netlist(dsg["match"])
    calls, index = [], []
    for cn in iref_corners(sp_):
        c = sp_["corners"][cn]
        for s in SCALES:
            iref = params.iref * s
            calls.append(("op_lna.cir", f"{chip.block}_{view}_iref_{cn}_{s:g}",
                          dict(netlist=Path(netlist).resolve(), cell=cell, corner=lb.corner_block(c),
                               temp=c["temp"], vcc=lb._vcc(dsg, c), iref=iref, match=match, **lb.dut(params, cell, dsg))))
            index.append((cn, iref))
    out: dict = {}
    for (cn, iref), sim in zip(index, run_many(calls)):
        r = out.setdefault(cn, {"iref_a": [], "supply_current_a": [], "vcc_current_a": [], "vce_max_v": []})
        op = lb.op_figures(sim, params, iref, dsg=dsg)
        r["iref_a"].append(iref)
        for k in ("supply_current_a", "vcc_current_a", "vce_max_v"):
            r[k].append(op[k])
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.iref", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist")
    ap.add_argument("--cell")
    ap.add_argument("--view", default="sch")
    ap.add_argument("--block", default="lna", help="the LNA's spec block: lna (default) or a chip")
    a = ap.parse_args(argv)
    from ixla.blocks.lna import chip as chip_mod
    out = sweep(Path(a.netlist) if a.netlist else None, a.cell, a.view, chip_mod.load(a.block))
    res = BUILD / "results"
    res.mkdir(parents=True, exist_ok=True)
    path = res / f"{a.block}_iref_{a.view}.json"
    path.write_text(json.dumps(out, indent=1))
    for cn, r in out.items():
        print(f"{cn:5s} " + "  ".join(f"{i * 1e6:.0f}uA->{s * 1e3:.2f}mA" for i, s in zip(r["iref_a"], r["supply_current_a"])))
    print(f"-> {path}")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.blocks.lna.iref", main))
