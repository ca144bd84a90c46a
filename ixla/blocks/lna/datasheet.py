"""The LNA's own datasheet sections (named in spec/lna.yaml `datasheet.sections`, or a chip's
spec/<chip>.yaml with `family: lna`; the generic datasheet, ixla.check.datasheet, calls each as
f(ctx) -> Markdown lines).  The design read is the one of the spec's block (ixla.blocks.lna.chip)."""
from __future__ import annotations

import json
from pathlib import Path

from ixla.blocks.lna.benches import design
from ixla.blocks.lna.netlist import cell_name


def cell() -> str:
    return cell_name(design()["params"]["n"])


def _design(ctx) -> dict:
    from ixla.blocks.lna import chip as chip_mod
    block = ctx.spec.get("block", "lna")
    return design() if block == "lna" else design(chip_mod.design_path(block))


def mc(ctx) -> list[str]:
    L = []
    for view in ("schematic", "extracted"):
        m = (ctx.raw.get(view, {}).get("corners", {}).get("typ", {}) or {}).get("mc")
        if m and (view == "schematic" or ctx.spec.get("block", "lna") != "lna"):
            L += _mc(m, view)
    return L


def _mc(m: dict, view: str) -> list[str]:
    where = "" if view == "schematic" else " (extracted netlist)"
    f = m.get("f_hz")
    at = f" at {(f[0] + f[1]) / 2e9:.3g} GHz" if f else ""
    return [f"## Monte Carlo (mismatch libraries, typical corner){where}", "",
            f"{m['runs']} runs, seed {m['seed']}: supply current {m['icc_mean_a'] * 1e3:.3f} ± "
            f"{m['icc_std_a'] * 1e3:.3f} mA (worst {m['icc_max_a'] * 1e3:.3f} mA); NF{at} "
            f"{m['nf_mean_db']:.3f} ± {m['nf_std_db']:.3f} dB (worst {m['nf_max_db']:.3f} dB)"
            + (f"; S21 ≥ {m['s21_min_db']:.2f} dB" if view != "schematic" or f else "") + ".", ""]


def operating(ctx) -> list[str]:
    dsg = _design(ctx)
    p = dsg["params"]
    return ["## Operating conditions", "",
            f"* Supply VCC = {dsg['vcc']:g} V nominal; IREF = IC/N = {p['ic'] / p['n'] * 1e6:.1f} µA sourced "
            "into the IREF pin by the chip's bias generator (the input array runs at "
            f"{p['ic'] * 1e3:g} mA through an HBT/nmos mirror).",
            f"* Input array N = {p['n']} npn13G2 units (Nx=1, 0.07 × 0.9 µm); cascode {p['nc']} units.", ""]


def match(ctx) -> list[str]:
    L = ["## External input network (ideal, fixed values, not part of the cell)", "",
         "From the 50 Ω source towards IN:", "", "| # | element | value |", "|---|---|---|"]
    for i, e in enumerate(_design(ctx)["match"], 1):
        v = float(e["value"])
        val = f"{v * 1e9:.4g} nH" if e["kind"].endswith("_l") else f"{v * 1e12:.4g} pF"
        L.append(f"| {i} | {e['kind'].replace('_', ' ')} | {val} |")
    return L + [""]


def area(ctx) -> list[str]:
    """This cell's area, then lna_n<N> for each N built (ixla.blocks.lna.area)."""
    L = ["## Area", ""]
    lay = ctx.raw.get("layout", {})
    if lay:
        L.append(f"* {ctx.cell}: {lay['corners']['layout']['area']:.4f} mm²"
                 + (f" ({lay['bbox_um'][0]:.1f} × {lay['bbox_um'][1]:.1f} µm)" if "bbox_um" in lay else ""))
    path = Path(ctx.results_dir) / "lna_area.json"
    if path.is_file() and ctx.spec.get("block", "lna") == "lna":
        d = json.loads(path.read_text())
        L += ["", "lna_n<N> for each N built (`make lna-area`; the design's values, N replaced):", "",
              "| N | bbox (µm) | area (mm²) |", "|---|---|---|"]
        for n, r in sorted(d.items(), key=lambda x: int(x[0])):
            L.append(f"| {n} | {r['w_um']:.2f} × {r['h_um']:.2f} | {r['area_mm2']:.4f} |")
        L += [""]
    return L + ["* Input arrays hbt_array_n<N> for every N: docs/array_area.md", ""]


def iref(ctx) -> list[str]:
    """Supply current against IREF per corner (ixla.blocks.lna.iref): a table and a plot."""
    block = ctx.spec.get("block", "lna")
    path = Path(ctx.results_dir) / f"{block}_iref_sch.json"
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
    limit = next(r["limit"] for r in ctx.spec["rows"] if r["id"] == "supply_current")
    ax.axhline(limit, color="k", lw=.8)
    ax.set(xlabel="IREF (µA)", ylabel="VCC + IREF current (mA)", title="supply current vs IREF")
    ax.grid(alpha=.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    ctx.img.mkdir(parents=True, exist_ok=True)
    fig.savefig(ctx.img / f"{block}_iref.png", dpi=75)
    plt.close(fig)
    return L + ["", f"![{block}_iref.png](img/{block}_iref.png)", ""]


def generator(ctx) -> list[str]:
    """A generated chip: where its design came from (the record and the note)."""
    block = ctx.spec.get("block", "lna")
    d = _design(ctx)
    p = d["params"]
    rec = d.get("record", {})
    sz = rec.get("sizing", {})
    return ["## Design", "",
            f"Generated from this table by `ixla lna --spec spec/{block}.yaml` (design record "
            f"`ixla/blocks/lna/designs/{block}.yaml`, note `docs/{block}_design.md`): input array N = {p['n']} "
            f"npn13G2 units at IC = {p['ic'] * 1e3:.3f} mA (DC-based noise method at "
            f"{sz.get('freq_hz', 0) / 1e9:.3g} GHz, hand NF {sz.get('hand', {}).get('nf_db', float('nan')):.3f} dB), "
            f"cascode {p['nc']} units, RC {p['rc']:g} Ω, RF {p['rf']:g} Ω, "
            f"{len(rec.get('search', []))} candidates simulated.", ""]
