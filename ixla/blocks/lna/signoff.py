"""Layout-to-post-layout sign-off chain of the chosen LNA (docs/lna_signoff.md).

Every step reads the design from ixla/blocks/lna/design.yaml (ixla.blocks.lna.benches.design()),
or with --block <chip> the chip's spec and design record (ixla.blocks.lna.chip); N is never
typed here.  Steps (one make target each, mk/lna_signoff.mk; <b> is the block, lna by default):

    layout-json  DRC/LVS results of build/cells/<cell>  -> build/results/<b>_layout.json
    pex          RC extraction (ixla.signoff.pex, kpex 2.5D RC) with schematic net names
                 -> build/cells/<cell>/<cell>.pex.spice (ports in schematic order)
    reduce       the reduced RC network -> build/cells/<cell>/<cell>.pex_red.spice
    compare      build/results/<b>_sch.json vs <b>_pex.json -> build/reports/<b>_pre_post.md
    fill         filled tile + the kit's full DRC with density -> build/results/<b>_fill.json

    python -m ixla.blocks.lna.signoff [--block B] layout-json|pex|reduce|compare|fill

write_design_views (the design's schematic and layout views in one folder) and run_spec_benches
(the benches of the table's electrical rows, without P1dB and Monte Carlo) serve `make bench`
and the tests.
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from ixla import BUILD
from ixla.blocks.lna.benches import check, design
from ixla.blocks.lna.netlist import LnaParams, PINS, cell_name, devices

RESULTS = BUILD / "results"
REPORTS = BUILD / "reports"


def params(chip=None) -> LnaParams:
    return chip.params if chip is not None else LnaParams(**design()["params"])


def cell_dir(n: int | None = None, chip=None) -> Path:
    return BUILD / "cells" / cell_name(n or params(chip).n, chip.block if chip is not None else "lna")


# ---- the design's views in one folder, and the benches of its electrical rows ----

def write_design_views(root: Path, chip=None) -> dict:
    """The chosen design's (or `chip`'s) views written into `root`: the schematic SPICE and CDL
    (ixla.blocks.lna.netlist), the layout GDS and the layout CDL that LVS compares with it.
    Returns {dir, spice, cdl, gds, cell, params, pins}."""
    from ixla.blocks.lna import layout as lna
    from ixla.blocks.lna.netlist import pins, write
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    n, ic, kw = lna.design_kw(chip=chip)
    sp = write(n, ic, outdir=root, **kw)
    cell = lna.lna_layout(n, ic, **kw)
    gds = root / f"{cell.name}.gds"
    cell.write(str(gds))
    cdl = root / f"{cell.name}_layout.cdl"
    cdl.write_text(lna.layout_cdl(n, ic, **kw))
    p = params(chip)
    return dict(dir=root, spice=sp, cdl=cdl, gds=gds, cell=cell.name, params=p, pins=list(pins(p)))


def run_spec_benches(netlist: Path, cell: str, p: LnaParams, corners: list[str], tag: str, chip=None,
                     form: str = "short") -> dict:
    """The benches that hold the table's electrical rows (S-parameters in band and wide, noise,
    operating point; no P1dB sweep, no Monte Carlo) on `netlist` at `corners` of the design's
    (or `chip`'s) table, run folders named after `tag`: {corner: {figure: value}}."""
    from ixla.blocks.lna.benches import PVT_BENCHES, characterize
    return characterize(Path(netlist), cell, view=tag, form=form, corners=corners, params=p,
                        write_json=False, benches=PVT_BENCHES, tag=tag, chip=chip)


# ---- layout: DRC / LVS results -> lna_layout.json ----

def bbox_um(gds: Path, top: str) -> tuple[float, float]:
    """Width and height (µm) of cell `top`'s bounding box in the GDS file (KLayout's reading)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(top).bbox()
    return b.width() * ly.dbu, b.height() * ly.dbu


def layout_summary(gds: Path, top: str, drc_dir: Path, lvs_dir: Path, n: int | None = None) -> dict:
    """Area and bounding box of `top`, the DRC violation count (result database of a run of the
    kit's full deck without density) and the LVS outcome (the runner's log and the interface
    verdict, ixla.signoff.lvs.read_run), as the checker reads them."""
    from ixla.signoff.drc import read_results
    from ixla.signoff.lvs import ports_line, read_run

    w, h = bbox_um(gds, top)
    by_rule = dict(read_results(Path(drc_dir)))      # every *.lyrdb of the run, a rule's counts summed
    passed, outcome, errors, ports = read_run(lvs_dir)
    return {"corners": {"layout": {"area": w * h * 1e-6}}, "bbox_um": [round(w, 3), round(h, 3)],
            "n": n or params().n, "cell": top,
            "drc": {"errors": sum(by_rule.values()), "by_rule": by_rule, "deck": "full, no density"},
            "lvs": {"match": passed, "outcome": outcome, "errors": errors, "ports": ports_line(ports)}}


# ---- extraction with schematic net names ----

def lvs_net_names(lvsdb: Path, schematic_nets) -> dict[str, str]:
    """{layout net name ('$24'): schematic net name ('nb')} from an LVS database's cross
    reference; schematic names in the case of `schematic_nets` (the deck upper-cases them)."""
    import klayout.db as db
    by_fold = {s.casefold(): s for s in schematic_nets}
    l2s = db.LayoutVsSchematic()
    l2s.read(str(lvsdb))
    xref = l2s.xref()
    out = {}
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            if a is not None and b is not None and a.name.startswith("$"):
                name = by_fold.get(b.name.casefold())
                if name:
                    out[a.name] = name
    return out


def rename_nets(raw: str, names: dict[str, str]) -> str:
    """Replace kpex's unnamed-net prefixes (`\\$24`, `\\$24.P0.Metal1`) by schematic names."""
    def sub(m):
        return names.get("$" + m.group(1), m.group(0))
    return re.sub(r"\\\$(\d+)(?=[.\s]|$)", sub, raw, flags=re.M)


def extract(gds: Path, top: str, cdl: Path, out: Path, p: LnaParams | None = None) -> Path:
    """RC-extract `top` (ixla.signoff.pex's kpex 2.5D RC method) into `out`: ports in the
    order of the CDL's .SUBCKT, kit devices, interconnect R and C; internal nets carry their
    schematic names (from kpex's own LVS cross reference), so the benches' node names (x1, nb,
    ...) exist in the post-layout netlist as in the schematic."""
    from ixla.signoff import pex
    t0 = time.monotonic()
    run_dir = BUILD / "pex" / top
    raw = pex.run_kpex(Path(gds).resolve(), top, Path(cdl).resolve(), run_dir)
    lvsdb = run_dir / f"{top}__{top}" / f"{top}.lvsdb.gz"
    nets = {n for d in devices(p or params()) for n in d.nodes}
    names = lvs_net_names(lvsdb, nets)
    text = pex.stitch(rename_nets(raw.read_text(), names), top, pex.subckt_ports(cdl, top))
    dt = time.monotonic() - t0
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace("\n", f"\n* extraction time {dt:.1f} s; {len(names)} nets named "
                                      f"from the LVS cross reference\n", 1))
    return out


def parasitics_on(netlist: Path, net: str) -> tuple[int, int, float]:
    """(number of R, number of C, total C in F) of the post-layout netlist on `net`'s nodes."""
    from ixla.signoff import pex
    nl = pex.read(netlist)
    nr = sum(1 for a, b, _ in nl.resistors if net in (nl.node_net(a), nl.node_net(b)))
    cs = [c for a, b, c in nl.capacitors if net in (nl.node_net(a), nl.node_net(b))]
    return nr, len(cs), sum(cs)


def input_path_resistance(netlist: Path, pin: str = "IN", model: str = "npn13G2") -> dict:
    """Effective resistance (Ω) from the `pin` node to all input-transistor bases of a
    post-layout netlist, by a nodal solve over its R elements: the Q1 units are the `model`
    instances whose base node is on net `pin` (name starts with it); their base terminals are
    shorted together as the sink, 1 A is driven in at the pin node.  Also the per-unit
    resistance from the pin (other bases left open), min / mean / max.
    Returns {"r_eff", "r_unit_min", "r_unit_mean", "r_unit_max", "units"}."""
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.linalg as sla
    from ixla.signoff import pex
    nl = pex.read(netlist)
    bases = sorted({nodes[1] for _, nodes, mdl, _ in nl.devices
                    if mdl == model and len(nodes) >= 4 and nodes[1].startswith(pin)})
    if not bases:
        raise ValueError(f"{netlist}: no {model} with its base on {pin}")
    from ixla.signoff.path_r import conductance
    G, idx = conductance(nl, bases)
    if pin not in idx:
        raise ValueError(f"{netlist}: no resistor at node {pin}")
    n = len(idx)
    G = G.tolil()
    src = idx[pin]
    sinks = [idx[b] for b in bases]
    # all bases shorted and grounded: drop their rows/columns (potential 0)
    keep = np.ones(n, bool)
    keep[sinks] = False
    kept = np.flatnonzero(keep)
    Gk = G.tocsr()[kept][:, kept]
    # nodes of other nets (no path to the sink) make Gk singular: keep the sink's component
    ncomp, lab = sp.csgraph.connected_components(G.tocsr(), directed=False)
    comp = lab[src]
    sel = np.flatnonzero(lab[kept] == comp)
    Gc = Gk[sel][:, sel].tocsc()
    pos = {k: i for i, k in enumerate(kept[sel])}
    rhs = np.zeros(len(sel))
    rhs[pos[src]] = 1.0
    lu = sla.splu(Gc)
    r_eff = float(lu.solve(rhs)[pos[src]])
    # per unit: one base grounded at a time (all on the same component)
    ground = np.zeros(n, bool)
    ground[[i for i in range(n) if lab[i] != comp]] = True
    units = []
    Gfull = G.tocsr()
    for b in bases:
        k = idx[b]
        m = np.ones(n, bool)
        m[k] = False
        m &= lab == comp
        ids = np.flatnonzero(m)
        p = {v: i for i, v in enumerate(ids)}
        rh = np.zeros(len(ids))
        rh[p[src]] = 1.0
        v = sla.spsolve(Gfull[ids][:, ids].tocsc(), rh)
        units.append(float(v[p[src]]))
    return {"r_eff": r_eff, "r_unit_min": min(units), "r_unit_mean": sum(units) / len(units),
            "r_unit_max": max(units), "units": len(units)}


# ---- pre/post comparison ----

FIGURES = [  # key, label, unit, scale
    ("s21_min_db", "S21 min in band", "dB", 1), ("s21_max_db", "S21 max in band", "dB", 1),
    ("s11_max_db", "S11 max in band", "dB", 1), ("s22_max_db", "S22 max in band", "dB", 1),
    ("nf_max_db", "NF max in band (.noise)", "dB", 1), ("nf_sp_max_db", "NF max in band (.sp)", "dB", 1),
    ("mu_min", "mu min 0.05-20 GHz", "", 1), ("k_min", "K min 0.05-20 GHz", "", 1),
    ("supply_current_a", "supply current (VCC + IREF)", "mA", 1e3), ("vce_max_v", "VCE max", "V", 1),
    ("v_in", "V(IN) bias", "V", 1), ("gain_2ghz_db", "gain at 2 GHz (tran)", "dB", 1),
    ("p1db_in_dbm", "input P1dB at 2 GHz", "dBm", 1),
]


def deltas(sch: dict, pex: dict) -> dict:
    """{corner: {figure: (sch, pex, pex - sch)}} for the figures both runs have."""
    out = {}
    for cn in sch:
        if cn not in pex:
            continue
        row = {}
        for key, _, _, sc in FIGURES:
            a, b = sch[cn].get(key), pex[cn].get(key)
            if isinstance(a, (int, float)) and isinstance(b, (int, float)):
                row[key] = (a * sc, b * sc, (b - a) * sc)
        out[cn] = row
    return out


def compare_report(sch_json: Path, pex_json: Path, layout_json: Path | None = None,
                   pex_netlist: Path | None = None, spec_: dict | None = None) -> str:
    sch, pex = json.loads(sch_json.read_text()), json.loads(pex_json.read_text())
    d = deltas(sch["corners"], pex["corners"])
    corners = list(d)
    lines = [f"# {pex['cell']}: pre- vs post-layout (generated by ixla.blocks.lna.signoff, do not edit)", "",
             f"Schematic: `{Path(sch['netlist']).name}`; post-layout: `{Path(pex['netlist']).name}` "
             f"(kpex 2.5D RC, docs/lna_signoff.md). Benches: {sch['form']} form, same corners and "
             f"stated match for both. Δ = post − pre.", ""]
    if pex_netlist is not None and Path(pex_netlist).is_file():
        from ixla.signoff import pex as px
        nl = px.read(pex_netlist)
        lines += [f"Extracted netlist: {len(nl.devices)} kit devices, {len(nl.resistors)} R, "
                  f"{len(nl.capacitors)} C."]
        for net in ("IN", "OUT"):
            nr, nc, ct = parasitics_on(Path(pex_netlist), net)
            lines.append(f"- {net}: {nr} R, {nc} C, {ct * 1e15:.1f} fF in total")
        from ixla.signoff.path_r import signal_paths
        lines += ["", "Series R of the signal paths (power-equivalent, nodal solve over the extracted R):", "",
                  "| path | Ω |", "|---|---|"]
        lines += [f"| {k} | {v:.3f} |" for k, v in signal_paths(pex_netlist).items()]
        lines.append("")
    if layout_json is not None and Path(layout_json).is_file():
        lay = json.loads(Path(layout_json).read_text())
        lines += [f"Layout: {lay['bbox_um'][0]:.2f} × {lay['bbox_um'][1]:.2f} µm = "
                  f"{lay['corners']['layout']['area']:.4f} mm², DRC {lay['drc']['errors']} violations, "
                  f"LVS {'match' if lay['lvs']['match'] else 'MISMATCH'}.", ""]
    head = "| figure | unit | " + " | ".join(f"{c} pre | {c} post | {c} Δ" for c in corners) + " |"
    lines += [head, "|" + "---|" * (2 + 3 * len(corners))]
    for key, label, unit, _ in FIGURES:
        if not any(key in d[c] for c in corners):
            continue
        cells = []
        for c in corners:
            if key in d[c]:
                a, b, x = d[c][key]
                cells += [f"{a:.3f}", f"{b:.3f}", f"{x:+.3f}"]
            else:
                cells += ["–", "–", "–"]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    ms, mp = sch["corners"].get("typ", {}).get("mc"), pex["corners"].get("typ", {}).get("mc")
    if ms and mp:
        lines += ["", "Monte Carlo (typ, mismatch, fixed seed):", "",
                  "| figure | pre | post |", "|---|---|---|"]
        for k, lab, sc in (("icc_mean_a", "supply current mean (mA)", 1e3), ("icc_std_a", "supply current σ (mA)", 1e3),
                           ("nf_mean_db", "NF mean (dB)", 1), ("nf_std_db", "NF σ (dB)", 1),
                           ("s21_min_db", "S21 min (dB)", 1)):
            lines.append(f"| {lab} | {ms[k] * sc:.3f} | {mp[k] * sc:.3f} |")
    bad_s, bad_p = check(sch["corners"], spec_), check(pex["corners"], spec_)
    lines += ["", f"Spec rows not met (spec/{(spec_ or {}).get('block', 'lna')}.yaml):", "",
              f"- pre-layout: {'; '.join(bad_s) if bad_s else 'none'}",
              f"- post-layout: {'; '.join(bad_p) if bad_p else 'none'}", ""]
    return "\n".join(lines)


# ---- filled tile ----

def fill_and_check(gds: Path, top: str, out_dir: Path, margin: float = 20.0) -> dict:
    """Fill a tile around `top` (ixla.layout.fill) and run the kit's full DRC deck on it with
    the density rules; return {densities, DRC result}."""
    from ixla.layout import fill
    from ixla.signoff.drc import run_drc
    out_dir.mkdir(parents=True, exist_ok=True)
    tile_gds = out_dir / f"{top}_tile.gds"
    rep = fill.write_tile(gds, top, tile_gds, margin=margin)
    t0 = time.monotonic()
    r = run_drc(tile_gds, f"{top}_tile", out_dir / "drc", density=True)
    return {"cell": f"{top}_tile", "gds": str(tile_gds), "tile_um": [round(x, 3) for x in rep.tile_um],
            "margin_um": margin, "density": rep.density, "fill_shapes": rep.fill_shapes,
            "drc": {"passed": r.passed, "errors": r.errors, "by_rule": r.by_rule,
                    "deck": "full, with density", "seconds": round(time.monotonic() - t0, 1)}}


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.signoff")
    ap.add_argument("--block", default="lna", help="the LNA's spec block: lna (default) or a chip")
    ap.add_argument("step", choices=["layout-json", "pex", "reduce", "compare", "fill"])
    ap.add_argument("--margin", type=float, default=20.0, help="fill: tile margin around the LNA (µm)")
    a = ap.parse_args(argv)
    from ixla.blocks.lna import chip as chip_mod
    chip = chip_mod.load(a.block)
    rc = step(chip, a.step, a.margin)
    return rc


def step(chip, name: str, margin: float = 20.0, quiet: bool = False) -> int:
    """Run one sign-off step of `chip` (ixla.blocks.lna.chip.Chip); 0 when it passed."""
    say = (lambda *_: None) if quiet else print
    p = chip.params
    top, cdir = chip.cell, chip.cell_dir
    b = chip.block
    gds = cdir / f"{top}.gds"
    RESULTS.mkdir(parents=True, exist_ok=True)
    if name == "layout-json":
        s = layout_summary(gds, top, cdir / "drc", cdir / "lvs", p.n)
        (RESULTS / f"{b}_layout.json").write_text(json.dumps(s, indent=1))
        say(f"{top}: {s['bbox_um'][0]} x {s['bbox_um'][1]} um = {s['corners']['layout']['area']:.4f} mm2, "
            f"DRC {s['drc']['errors']}, LVS {'match' if s['lvs']['match'] else 'MISMATCH'}")
        return 0 if s["drc"]["errors"] == 0 and s["lvs"]["match"] else 1
    if name == "pex":
        out = extract(gds, top, cdir / f"{top}_layout.cdl", cdir / f"{top}.pex.spice", p)
        from ixla.signoff import pex as px
        nl = px.read(out)
        say(f"{out}: {len(nl.devices)} devices, {len(nl.resistors)} R, {len(nl.capacitors)} C; " +
            ", ".join(f"{net}: %d R %d C %.1f fF" % (lambda t: (t[0], t[1], t[2] * 1e15))(parasitics_on(out, net))
                      for net in ("IN", "OUT")))
        return 0
    if name == "reduce":
        from ixla.signoff.reduce import reduce
        rep = reduce(cdir / f"{top}.pex.spice", cdir / f"{top}.pex_red.spice")
        say(f"{cdir / f'{top}.pex_red.spice'}: {rep.line()}")
        return 0
    if name == "compare":
        REPORTS.mkdir(parents=True, exist_ok=True)
        md = compare_report(chip.results("sch"), chip.results("pex"), chip.results("layout"),
                            cdir / f"{top}.pex.spice", chip.spec)
        (REPORTS / f"{b}_pre_post.md").write_text(md)
        say(f"-> {REPORTS / f'{b}_pre_post.md'}")
        return 0
    if name == "fill":
        r = fill_and_check(gds, top, BUILD / "cells" / f"{top}_tile", margin)
        (RESULTS / f"{b}_fill.json").write_text(json.dumps(r, indent=1))
        say(f"{r['cell']} {r['tile_um'][0]} x {r['tile_um'][1]} um: " +
            ", ".join(f"{k} {v * 100:.1f}%" for k, v in r["density"].items()) +
            f"; DRC with density: {r['drc']['errors']} violation(s)")
        return 0 if r["drc"]["passed"] else 1
    return 2


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.lna.signoff", main))
