"""Build an npn13G2 array (hbt_array_n<N>): views, DRC, LVS, libraries, area table."""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ixla import BUILD, ROOT
from ixla.errors import UsageError

AREA_NS = (1, 2, 4, 8, 16, 32, 64, 128)


def add_arguments(p):
    p.add_argument("--n", help="number of parallel units (1..128)")
    p.add_argument("--views", default="gds,spice,cdl,sym,lef", help="comma list of views to write")
    p.add_argument("--out", default=str(BUILD / "cells"), help="folder that receives <cell>/")
    p.add_argument("--drc", action="store_true", help="run the kit's DRC (no density) on the cell")
    p.add_argument("--lvs", action="store_true", help="run the kit's LVS against the .cdl")
    p.add_argument("--merge", metavar="N1,N2,..", help="merge built arrays into build/lib/")
    p.add_argument("--drc-merged", action="store_true", help="with --merge: DRC the merged GDS")
    p.add_argument("--area-table", metavar="FILE", help=f"write the area table for N in {AREA_NS}")


def _ns(text: str) -> list[int]:
    from ixla.blocks.array.layout import ArrayError, check_n
    try:
        return [check_n(t) for t in text.split(",") if t.strip()]
    except ArrayError as e:
        raise UsageError(str(e)) from None


def area_table() -> str:
    from ixla.blocks.array.layout import array_plan, strap_resistance, plan as mkplan
    lines = ["# npn13G2 array area", "",
             "Bounding box of `hbt_array_n<N>` (units, p-tap rings, straps, pin buses) as "
             "`make array-area` computes it from the generator.", "",
             "| N | rows x cols | bbox W x H (µm) | area (µm²) | µm² per unit | design I (mA) | "
             "strap R C / B / E (Ω) |", "|---|---|---|---|---|---|---|"]
    for n in AREA_NS:
        p = array_plan(n)
        p = mkplan(n, p.cols, p.unit)
        w, h = p.bbox.width() / 1e3, p.bbox.height() / 1e3
        r = strap_resistance(p)
        lines.append(f"| {n} | {p.rows} x {p.cols} | {w:.3f} x {h:.3f} | {w * h:.1f} | {w * h / n:.1f} | "
                     f"{p.currents['total'] * 1e3:.3g} | {r['C']:.3f} / {r['B']:.3f} / {r['E']:.3f} |")
    return "\n".join(lines) + "\n"


def run(args):
    from ixla.blocks.array.layout import ArrayError
    from ixla.blocks.array import views as array_views
    if args.area_table:
        Path(args.area_table).write_text(area_table())
        print(f"wrote {args.area_table}")
        return 0
    if args.merge:
        from ixla.blocks.array.lib import merge_all
        ns = _ns(args.merge)
        try:
            out = merge_all(ns, Path(args.out))
        except FileNotFoundError as e:
            raise UsageError(str(e)) from None
        for k, v in out.items():
            print(f"{k}: {v}")
        if args.drc_merged:
            from ixla.signoff.drc import run_drc
            from ixla.blocks.array.lib import cell_dirs, merge_gds
            g = merge_gds(cell_dirs(ns, Path(args.out)), BUILD / "drc" / "hbt_arrays_top.gds", top="hbt_arrays_top")
            r = run_drc(g, "hbt_arrays_top", BUILD / "drc" / "hbt_arrays_top")
            print(r.summary())
            return 0 if r.passed else 1
        return 0
    if args.n is None:
        raise UsageError("give --n N (or --merge / --area-table)")
    views = [v for v in args.views.split(",") if v]
    bad = [v for v in views if v not in array_views.VIEWS]
    if bad:
        raise UsageError(f"unknown view(s) {', '.join(bad)} (use {', '.join(array_views.VIEWS)})")
    try:
        folder = array_views.write_array(args.n, Path(args.out), views)
    except ArrayError as e:
        raise UsageError(str(e)) from None
    print(folder)
    ok = True
    jobs = []
    name = folder.name
    if args.drc:
        from ixla.signoff.drc import run_drc
        jobs.append(lambda: run_drc(folder / f"{name}.gds", name, BUILD / "drc" / name))
    if args.lvs:
        from ixla.blocks.array.layout import PORTS
        from ixla.signoff.lvs import run_lvs
        jobs.append(lambda: run_lvs(folder / f"{name}.gds", folder / f"{name}.cdl", name, BUILD / "lvs" / name,
                                    ports=PORTS))
    with ThreadPoolExecutor(max_workers=2) as ex:
        for r in ex.map(lambda f: f(), jobs):
            print(r.summary())
            ok &= r.passed
    return 0 if ok else 1
