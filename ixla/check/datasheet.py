"""docs/datasheet.md of the LNA, generated from the measured results (never typed): the spec
table with limit, brief's figure, typical and worst values pre- and post-layout and margins; the
stated input network; pinout; Monte Carlo; plots; layout picture; area for each N built."""
from __future__ import annotations

import json
import re
from pathlib import Path

from ixla import BUILD, ROOT
from ixla.check import spec as spec_mod
from ixla.check.table import FILES, evaluate, load_results

DOC = ROOT / "docs" / "datasheet.md"
IMG = ROOT / "docs" / "img"


def _fmt(v, unit=""):
    return "—" if v is None else f"{v:.4g}"


def _table(spec, rows) -> list[str]:
    L = ["| row | condition | limit | brief | typ (sch) | worst (sch) | typ (pex) | worst (pex) | worst margin | result |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in spec["rows"]:
        mine = [x for x in rows if x["row"] == r["id"]]
        sign = "≥" if r["kind"] == "min" else "≤"
        cells = []
        for view in ("schematic", "extracted"):
            v = [x for x in mine if x["view"] in (view, "layout")]
            typ = next((x for x in v if x["corner"] in ("typ", "layout")), None)
            have = [x for x in v if x["value"] is not None]
            worst = min(have, key=lambda x: x["margin"]) if have else None
            cells += [_fmt(typ and typ["value"]),
                      "—" if worst is None else f"{worst['value']:.4g} ({worst['corner']})"]
        margins = [x["margin"] for x in mine if x["margin"] is not None]
        ok = all(x["pass"] for x in mine)
        L.append(f"| {r['name']} | {r['condition']} | {sign} {r['limit']:g} {r['unit']} | "
                 f"{sign} {r['brief']:g} {r['unit']} | " + " | ".join(cells) +
                 f" | {(format(min(margins), '+.3g') if margins else 'missing')} | {'PASS' if ok else 'FAIL'} |")
    return L


def _plots(results: dict) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    IMG.mkdir(parents=True, exist_ok=True)
    out = []
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
    colour = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for view, style in (("schematic", "-"), ("extracted", "--")):
        for corner, r in results.get(view, {}).items():
            kw = dict(color=colour.get(corner), label=f"{corner} {view[:3]}")
            c = r.get("curves") or {}
            if c:
                f = [x / 1e9 for x in c["f_hz"]]
                ax[0].plot(f, c["s21_db"], style, **kw)
                ax[1].plot(f, c["s11_db"], style, **kw)
            n = r.get("curves_nf") or {}
            if n:
                ax[2].plot([x / 1e9 for x in n["f_hz"]], n["nf_db"], style, **kw)
    for a, t in zip(ax, ("S21 (dB)", "S11 (dB)", "NF (dB), .noise, T0 = 290 K")):
        a.set(xlabel="GHz", title=t)
        a.grid(alpha=.3)
    ax[0].axhline(15, color="k", lw=.8)
    ax[1].axhline(-10, color="k", lw=.8)
    ax[2].axhline(1.0, color="k", lw=.8)
    ax[2].axhline(1.8, color="k", lw=.8, ls=":")
    ax[2].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(IMG / "lna_sparams_nf.png", dpi=75)
    plt.close(fig)
    out.append("lna_sparams_nf.png")
    return out


def _iref_section(path: Path) -> list[str]:
    """Supply current against IREF per corner (ixla.blocks.lna.iref): a table and a plot."""
    if not path.is_file():
        return []
    d = json.loads(path.read_text())
    corners = list(d)
    irefs = d[corners[0]]["iref_a"]
    L = ["## Supply current against the reference current", "",
         "VCC + IREF (mA) at each corner's supply and temperature, IREF swept around the design value "
         "(`make sim-lna-iref`, operating-point bench):", "",
         "| IREF (µA) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for k, i in enumerate(irefs):
        L.append(f"| {i * 1e6:.1f} | " + " | ".join(f"{d[c]['supply_current_a'][k] * 1e3:.2f}" for c in corners) + " |")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for c in corners:
        ax.plot([x * 1e6 for x in d[c]["iref_a"]], [x * 1e3 for x in d[c]["supply_current_a"]], "o-", label=c)
    ax.axhline(10, color="k", lw=.8)
    ax.set(xlabel="IREF (µA)", ylabel="VCC + IREF current (mA)", title="supply current vs IREF")
    ax.grid(alpha=.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    IMG.mkdir(parents=True, exist_ok=True)
    fig.savefig(IMG / "lna_iref.png", dpi=75)
    plt.close(fig)
    return L + ["", "![lna_iref.png](img/lna_iref.png)", ""]


def _area_lines(path: Path) -> list[str]:
    """Layout area of lna_n<N> for each N built (ixla.blocks.lna.area)."""
    if not path.is_file():
        return []
    d = json.loads(path.read_text())
    L = ["", "lna_n<N> for each N built (`make lna-area`; the design's values, N replaced):", "",
         "| N | bbox (µm) | area (mm²) |", "|---|---|---|"]
    for n, r in sorted(d.items(), key=lambda x: int(x[0])):
        L.append(f"| {n} | {r['w_um']:.2f} × {r['h_um']:.2f} | {r['area_mm2']:.4f} |")
    return L + [""]


def _layout_png(gds: Path, top: str) -> str | None:
    try:
        import klayout.lay as lay
    except ImportError:
        return None
    if not gds.is_file():
        return None
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    IMG.mkdir(parents=True, exist_ok=True)
    view.save_image(str(IMG / "lna_layout.png"), 900, 640)
    return "lna_layout.png"


def _pinout(spice: Path) -> list[str]:
    if not spice.is_file():
        return ["(netlist not built)"]
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", spice.read_text(), re.M | re.I)
    role = {"IN": "RF input (AC-coupled by the external network's series C)",
            "OUT": "RF output, 50 Ω load, AC-coupled on chip", "VCC": "supply",
            "GND": "ground and substrate", "IREF": "bias reference current, sourced into the pin"}
    return ["| pin | function |", "|---|---|"] + [f"| {p} | {role.get(p, '')} |" for p in m.group(2).split()]


def write(results_dir: Path | None = None) -> Path:
    from ixla.blocks.lna.benches import design
    results_dir = results_dir or BUILD / "results"
    spec = spec_mod.load("lna")
    res = load_results("lna", results_dir)
    rows = evaluate(spec, res)
    dsg = design()
    raw = {}
    for view, suffix in FILES.items():
        p = results_dir / f"lna_{suffix}.json"
        if p.is_file():
            raw[view] = json.loads(p.read_text())
    cell = raw.get("schematic", {}).get("cell") or f"lna_n{dsg['params']['n']}"
    L = [f"# {cell}: single-stage cascode LNA, 0.5–3 GHz, IHP SG13G2 (generated by `make datasheet`)", "",
         "Every figure below is read from the benches' results (build/results/); nothing is typed. "
         "`brief` is the figure the brief asked for; `limit` the one in use (docs/hand_analysis.md).", "",
         "## Specification", ""]
    L += _table(spec, rows)
    nf = sum(not x["pass"] for x in rows)
    L += ["", f"{len(rows) - nf} of {len(rows)} row/corner/view checks pass."
          + ("" if not nf else " Failing: " + ", ".join(sorted({f"{x['row']} ({x['view']}, {x['corner']})"
                                                               for x in rows if not x['pass']}))), ""]
    L += ["Corners: " + "; ".join(f"**{k}**: {v['hbt']}/{v['mos']}/{v['res']}/{v['cap']}, {v['temp']} °C, "
                                  f"{v['supply']:g}×VCC" for k, v in spec["corners"].items()), ""]
    mc = (raw.get("schematic", {}).get("corners", {}).get("typ", {}) or {}).get("mc")
    if mc:
        L += ["## Monte Carlo (mismatch libraries, typical corner)", "",
              f"{mc['runs']} runs, seed {mc['seed']}: supply current {mc['icc_mean_a'] * 1e3:.3f} ± "
              f"{mc['icc_std_a'] * 1e3:.3f} mA (worst {mc['icc_max_a'] * 1e3:.3f} mA); NF "
              f"{mc['nf_mean_db']:.3f} ± {mc['nf_std_db']:.3f} dB (worst {mc['nf_max_db']:.3f} dB).", ""]
    p = dsg["params"]
    L += ["## Operating conditions", "",
          f"* Supply VCC = {dsg['vcc']:g} V nominal; IREF = IC/N = {p['ic'] / p['n'] * 1e6:.1f} µA sourced "
          "into the IREF pin by the chip's bias generator (the input array runs at "
          f"{p['ic'] * 1e3:g} mA through an HBT/nmos mirror).",
          f"* Input array N = {p['n']} npn13G2 units (Nx=1, 0.07 × 0.9 µm); cascode {p['nc']} units.", "",
          "## External input network (ideal, fixed values, not part of the cell)", "",
          "From the 50 Ω source towards IN:", "", "| # | element | value |", "|---|---|---|"]
    for i, e in enumerate(dsg["match"], 1):
        v = float(e["value"])
        val = f"{v * 1e9:.4g} nH" if e["kind"].endswith("_l") else f"{v * 1e12:.4g} pF"
        L.append(f"| {i} | {e['kind'].replace('_', ' ')} | {val} |")
    L += ["", "## Pinout", ""] + _pinout(BUILD / "cells" / cell / f"{cell}.spice") + [""]
    lay = raw.get("layout", {})
    L += ["## Area", ""]
    if lay:
        L.append(f"* {cell}: {lay['corners']['layout']['area']:.4f} mm²"
                 + (f" ({lay['bbox_um'][0]:.1f} × {lay['bbox_um'][1]:.1f} µm)" if "bbox_um" in lay else ""))
    L += _area_lines(results_dir / "lna_area.json")
    L += ["* Input arrays hbt_array_n<N> for every N: docs/array_area.md", ""]
    L += _iref_section(results_dir / "lna_iref_sch.json")
    pics = _plots(raw_curves(raw))
    png = _layout_png(BUILD / "cells" / cell / f"{cell}.gds", cell)
    L += ["## Plots", ""] + [f"![{x}](img/{x})" for x in pics + ([png] if png else [])] + [""]
    DOC.write_text("\n".join(L))
    return DOC


def raw_curves(raw: dict) -> dict:
    return {view: r.get("corners", {}) for view, r in raw.items() if view != "layout"}
