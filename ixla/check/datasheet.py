"""A block's datasheet, generated from its spec table and its measured results (never typed).

What goes in is the spec's `datasheet:` entry:
    path      the Markdown file written (e.g. docs/datasheet.md)
    sections  the sections between the specification table and the plots, in order.  `pinout`
              is generic (the spec's `pins` and the built netlist's port order); any other name
              is a function of the block's own module ixla.blocks.<block>.datasheet, called as
              f(ctx) -> list of Markdown lines
    plots     figures of curves from the results: file, size, per-corner colours, panels
              {curves, x, y, x_scale, xlabel, title, limit_rows, legend}; limit lines are drawn
              at the named rows' limits (first solid, then dotted)
Always: the table with limit, brief's figure, typical and worst value per view and the worst
margin; the count of passing checks; the corners; the plots and a picture of the layout."""
from __future__ import annotations

import importlib
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ixla import BUILD, ROOT
from ixla.check import spec as spec_mod
from ixla.check.table import evaluate, load_results
from ixla.errors import UsageError

IMG = ROOT / "docs" / "img"
DEFAULT_COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown")


@dataclass
class Context:
    """What a section function sees."""
    spec: dict
    rows: list          # the checker's rows
    raw: dict           # view -> the whole results JSON of that view
    results_dir: Path
    cell: str
    img: Path


def _fmt(v):
    return "—" if v is None else f"{v:.4g}"


def _table(spec, rows) -> list[str]:
    views = [v for v in spec["views"] if v != "layout"]
    short = {"schematic": "sch", "extracted": "pex"}
    head = " | ".join(f"typ ({short.get(v, v)}) | worst ({short.get(v, v)})" for v in views)
    L = [f"| row | condition | limit | brief | {head} | worst margin | result |",
         "|---|---|---|---|" + "---|---|" * len(views) + "---|---|"]
    for r in spec["rows"]:
        mine = [x for x in rows if x["row"] == r["id"]]
        sign = "≥" if r["kind"] == "min" else "≤"
        cells = []
        for view in views:
            v = [x for x in mine if x["view"] in (view, "layout")]
            typ = next((x for x in v if x["corner"] in ("typ", "layout")), None)
            have = [x for x in v if x["value"] is not None]
            worst = min(have, key=lambda x: x["margin"]) if have else None
            cells += [_fmt(typ and typ["value"]),
                      "—" if worst is None else f"{worst['value']:.4g} ({worst['corner']})"]
        margins = [x["margin"] for x in mine if x["margin"] is not None]
        ok = all(x["pass"] for x in mine)
        L.append(f"| {r['name']} | {r['condition']} | {sign} {r['limit']:g} {r['unit']} | "
                 + ("none | " if r.get("brief") is None else f"{sign} {r['brief']:g} {r['unit']} | ") + " | ".join(cells) +
                 f" | {(format(min(margins), '+.3g') if margins else 'missing')} | {'PASS' if ok else 'FAIL'} |")
    return L


def _corners_line(spec) -> str:
    def dev(v):
        return "/".join(v[k] for k in ("hbt", "mos", "res", "cap") if k in v)
    worst = set(spec_mod.worst_corners(spec))
    return "Corners: " + "; ".join(f"**{k}**{' (PVT worst)' if k in worst else ''}: {dev(v)}, {v['temp']:g} °C, {v['supply']:g}×VCC"
                                   + (f", {v['bias']:g}×bias reference" if "bias" in v else "")
                                   for k, v in spec["corners"].items())


def pinout(ctx: Context) -> list[str]:
    spice = BUILD / "cells" / ctx.cell / f"{ctx.cell}.spice"
    if not spice.is_file():
        return ["## Pinout", "", "(netlist not built)", ""]
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", spice.read_text(), re.M | re.I)
    role = ctx.spec.get("pins") or {}
    return (["## Pinout", "", "| pin | function |", "|---|---|"]
            + [f"| {p} | {role.get(p, '')} |" for p in m.group(2).split()] + [""])


def pvt(ctx: Context) -> list[str]:
    """The PVT matrix (spec `pvt`) and its recorded worst corner per row and view (the long
    form's values), and whether this run's short form, which runs them, passes there."""
    spec = ctx.spec
    matrix = spec_mod.pvt_matrix(spec)
    if not matrix:
        return []
    p = spec["pvt"]
    axes = "; ".join(f"{k}: {', '.join(map(str, p[k]))}" for k in ("hbt", "mos", "res", "cap", "temp", "supply") if k in p)
    L = ["## PVT matrix and worst corners", "",
         f"{len(matrix)} corners ({axes}; supply as a factor of nominal). Corner names: one letter per "
         "device corner, hbt mos res cap (t typ/tt, w wcs, b bcs, s ss, f ff), then °C and supply factor.", ""]
    worst = spec.get("_worst") or {}
    if not worst:
        return L + [f"Worst corners not recorded yet (spec/{p.get('worst', '?')}: run the long form).", ""]
    views = [v for v in spec["views"] if v != "layout"]
    cover = [l[2:] for l in spec_mod.worst_path(spec).read_text().splitlines()
             if l.startswith("# ") and ("corners" in l and "of the matrix" in l)]
    L += ["Coverage of the recorded long form: " + ("; ".join(cover) or "not stated") + ".", ""]
    L += ["Worst corner of each row over the whole matrix (long form, recorded in "
          f"spec/{p['worst']}); this run's value at that corner:", "",
          "| row | " + " | ".join(f"worst corner ({v}) | long form | this run" for v in views) + " |",
          "|---|" + "---|---|---|" * len(views)]
    for r in spec["rows"]:
        if r["id"] not in worst:
            continue
        cells = []
        for v in views:
            w = worst[r["id"]].get(v)
            x = next((x for x in ctx.rows if x["row"] == r["id"] and x["view"] == v and w and x["corner"] == w["corner"]), None)
            cells += ["—", "—", "—"] if not w else [w["corner"], f"{w['value']:.4g} {r['unit']}",
                                                    _fmt(x and x["value"])]
        L.append(f"| {r['name']} | " + " | ".join(cells) + " |")
    return L + [""]


GENERIC = {"pinout": pinout, "pvt": pvt}


def _plots(ctx: Context) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = ctx.spec
    lim = {r["id"]: r["limit"] for r in spec["rows"]}
    out = []
    curves = {view: r.get("corners", {}) for view, r in ctx.raw.items() if view != "layout"}
    for plot in (spec.get("datasheet") or {}).get("plots", []):
        panels = plot["panels"]
        fig, ax = plt.subplots(1, len(panels), figsize=tuple(plot.get("size", (4.5 * len(panels), 3.8))))
        ax = list(ax) if len(panels) > 1 else [ax]
        colour = plot.get("colours") or dict(zip(spec["corners"], DEFAULT_COLOURS))
        for view, style in (("schematic", "-"), ("extracted", "--")):
            for corner, r in curves.get(view, {}).items():
                kw = dict(color=colour.get(corner), label=f"{corner} {view[:3]}")
                for a, p in zip(ax, panels):
                    c = r.get(p["curves"]) or {}
                    if c:
                        a.plot([x * p.get("x_scale", 1.0) for x in c[p["x"]]], c[p["y"]], style, **kw)
        for a, p in zip(ax, panels):
            a.set(xlabel=p.get("xlabel", p["x"]), title=p.get("title", p["y"]))
            a.grid(alpha=.3)
            for i, rid in enumerate(p.get("limit_rows", [])):
                a.axhline(lim[rid], color="k", lw=.8, **({"ls": ":"} if i else {}))
            if p.get("legend"):
                a.legend(fontsize=7)
        fig.tight_layout()
        ctx.img.mkdir(parents=True, exist_ok=True)
        fig.savefig(ctx.img / plot["file"], dpi=75)
        plt.close(fig)
        out.append(plot["file"])
    return out


def layout_png(gds: Path, png: Path) -> bool:
    """A picture of the whole layout (all levels), or False where there is no GDS."""
    import klayout.lay as lay
    if not gds.is_file():
        return False
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 640)
    return True


def _raw(spec, results_dir) -> dict:
    raw = {}
    for view, suffix in spec["views"].items():
        p = Path(results_dir) / f"{spec['block']}_{suffix}.json"
        if p.is_file():
            raw[view] = json.loads(p.read_text())
    return raw


def document(block: str, results_dir: Path | None = None, img: Path = IMG) -> tuple[str, list[dict]]:
    """(Markdown text, checker rows) of the block's datasheet."""
    results_dir = Path(results_dir or BUILD / "results")
    spec = spec_mod.load(block)
    ds = spec.get("datasheet") or {}
    rows = evaluate(spec, load_results(spec, results_dir))
    raw = _raw(spec, results_dir)
    family = spec.get("family", block)
    own = importlib.import_module(f"ixla.blocks.{family}.datasheet") if set(ds.get("sections", [])) - set(GENERIC) else None
    cell = next((r["cell"] for r in raw.values() if r.get("cell")), None) or (own.cell() if own else block)
    ctx = Context(spec, rows, raw, results_dir, cell, img)
    L = [f"# {cell}: {spec['title']} (generated by `make datasheet`)", "",
         "Every figure below is read from the benches' results (build/results/); nothing is typed. "
         "`brief` is the figure the brief asked for; `limit` the one in use (docs/hand_analysis.md).", "",
         "## Specification", ""]
    L += _table(spec, rows)
    nf = sum(not x["pass"] for x in rows)
    L += ["", f"{len(rows) - nf} of {len(rows)} row/corner/view checks pass."
          + ("" if not nf else " Failing: " + ", ".join(sorted({f"{x['row']} ({x['view']}, {x['corner']})"
                                                               for x in rows if not x['pass']}))), ""]
    L += [_corners_line(spec), ""]
    for name in ds.get("sections", []):
        f = GENERIC.get(name) or getattr(own, name, None)
        if f is None:
            raise UsageError(f"spec {spec['_path']}: datasheet section {name!r}: no such section "
                             f"(generic: {', '.join(GENERIC)}; or a function in ixla.blocks.{family}.datasheet)")
        L += f(ctx)
    pics = _plots(ctx)
    png = f"{block}_layout.png"
    if layout_png(BUILD / "cells" / cell / f"{cell}.gds", img / png):
        pics.append(png)
    L += ["## Plots", ""] + [f"![{x}](img/{x})" for x in pics] + [""]
    return "\n".join(L), rows


def write(block: str = "lna", results_dir: Path | None = None, unmet_path: Path | None = None) -> Path:
    """Write the datasheet, only from complete results: a figure that is missing refuses the
    write (the file stays as it was) unless it stands in the unmet list, in which case the
    datasheet says so on its first line."""
    from ixla.check import unmet
    from ixla.check.table import key
    spec = spec_mod.load(block)
    path = ROOT / (spec.get("datasheet") or {}).get("path", f"docs/{block}_datasheet.md")
    rows = evaluate(spec, load_results(spec, Path(results_dir or BUILD / "results")))
    missing = [r for r in rows if r["value"] is None]
    listed = unmet.keys(unmet.load(unmet_path))
    unlisted = [r for r in missing if key(r) not in listed]
    if unlisted:
        r = unlisted[0]
        raise UsageError(f"datasheet {path.name} not written: {len(unlisted)} figure(s) missing from the results "
                         f"(first: {r['row']} {r['view']} {r['corner']}); run the benches (make all)")
    text, _ = document(block, results_dir)        # plots are drawn only now
    if missing:
        text = (f"**Incomplete: {len(missing)} figure(s) not measured yet, listed in spec/unmet.yaml: "
                + ", ".join(f"{r['row']} ({r['view']}, {r['corner']})" for r in missing) + "**\n\n" + text)
    tmp = path.with_suffix(f".md.{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
