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


def mc_stats(ctx) -> list[str]:
    """Monte Carlo rows' statistics (mc_lna bench): per view and corner the mean, sigma and the
    3-sigma bound of each figure (worst over the band per run), and histograms."""
    from ixla.blocks.lna.benches import MC_FIGS
    units = {"supply_current_a": ("supply current", "mA", 1e3), "s21_min_db": ("S21 min", "dB", 1),
             "s11_max_db": ("S11 max", "dB", 1), "nf_max_db": ("NF max", "dB", 1), "s12_max_db": ("S12 max", "dB", 1)}
    block = ctx.spec.get("block", "lna")
    pre = "lna" if block == "lna" else block
    L, hists = [], []
    for view, raw in ctx.raw.items():
        for cn, r in (raw.get("corners") or {}).items():
            m = r.get("mcp") if isinstance(r, dict) else None
            if not m:
                continue
            if not L:
                L = ["## Monte Carlo: process and mismatch", "",
                     "Each run's figure is its worst over the band (0.5–3 GHz); the rows hold at mean ± 3σ "
                     "on the worse side. typ: the kit's statistical process libraries with its mismatch models; "
                     "a PVT corner: mismatch around that corner (its process is already an extreme). "
                     "HBT mismatch in this kit is a 10 % area factor per instance that does not scale with "
                     "emitter size (the kit notes, \"Mismatch\"), so the HBT part is pessimistic.", "",
                     "| view | corner | runs | figure | mean | σ | worst run | mean ± 3σ |", "|---|---|---|---|---|---|---|---|"]
            for _, fig, _ in MC_FIGS:
                name, unit, sc = units[fig]
                x = m[fig]
                L.append(f"| {view} | {cn} | {m['runs']} | {name} ({unit}) | {x['mean'] * sc:.4g} | {x['std'] * sc:.3g} | "
                         f"{x['worst'] * sc:.4g} | {x['bound_3s'] * sc:.4g} |")
            csv = Path(ctx.results_dir) / f"mc_{pre}_{ctx.spec['views'].get(view, view)}_{cn}.csv"
            hists.append((view, cn, csv))
    if not L:
        return []
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    have = [(v, c, p) for v, c, p in hists if p.is_file()]
    if have:
        fig, ax = plt.subplots(1, 4, figsize=(13, 3.2))
        cols = [("isupply_incl_iref_a", "supply current (mA)", 1e3), ("s21_min_db", "S21 min in band (dB)", 1),
                ("s11_max_db", "S11 max in band (dB)", 1), ("nf_max_db", "NF max in band (dB)", 1)]
        for v, c, p in have:
            d = np.genfromtxt(p, delimiter=",", names=True)
            for a, (k, lab, sc) in zip(ax, cols):
                a.hist(d[k] * sc, bins=20, histtype="step", label=f"{c} {v[:3]}")
                a.set(xlabel=lab)
        ax[0].legend(fontsize=7)
        fig.tight_layout()
        ctx.img.mkdir(parents=True, exist_ok=True)
        fig.savefig(ctx.img / f"{block}_mc_hist.png", dpi=75)
        plt.close(fig)
        L += ["", f"![{block}_mc_hist.png](img/{block}_mc_hist.png)"]
    return L + [""]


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
            f"* Input array N = {p['n']} npn13G2 units (Nx=1, 0.07 × 0.9 µm); cascode {p['nc']} units."
            ] + _tapeout(dsg) + [""]


def _tapeout(dsg) -> list[str]:
    """Grounds, decoupling, ESD and the package model every bench runs (a design's tape-out form)."""
    from ixla.blocks.lna import netlist as nl, package
    p = nl.LnaParams(**dsg["params"])
    L = []
    if p.split_gnd:
        L.append("* Grounds: GNDRF carries the input array's emitter current only; GNDB every other return "
                 "and the substrate. Keep them apart up to the package's ground (the benches join them only "
                 "there, through each pin's own bond wires).")
    if p.cdec:
        L.append(f"* On-chip VCC decoupling: {p.cdec * 1e12:g} pF MIM to GNDB"
                 + (f" in series with {p.rdec:g} Ω (damping of the supply bond wires' resonance)" if p.rdec else "") + ".")
    if p.esd:
        L.append(f"* ESD: antenna diodes {nl.ESD_W * 1e6:g} × {nl.ESD_L * 1e6:g} µm on IN, OUT and IREF to GNDB "
                 f"(n+) and to VCC (p+), back to back between GNDRF and GNDB, and a string of {nl.CLAMP_STAGES} "
                 "p+ diodes VCC → GNDB; target 1 kV HBM (docs/lna_design.md, ESD).")
    pkg = dsg.get("package")
    if pkg:
        L += ["", "Package model in every bench (stated; each pin's bond wires in series, its pads to the substrate):", "",
              "| pin | wires | length (mm) | L (nH) | R (Ω) | pad C (fF) |", "|---|---|---|---|---|---|"]
        L += [f"| {r['pin']} | {r['wires']} | {r['length_mm']:g} | {r['l_nh']:.3f} | {r['r_ohm']:.3f} | {r['c_ff']:.1f} |"
              for r in package.table(pkg, nl.pins(p))]
    return L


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
    elif ctx.spec.get("block", "lna") == "lna":
        L += ["", "lna_n<N> for each N: Not measured yet (`make lna-area` writes build/results/lna_area.json).", ""]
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
    from ixla.blocks.lna.iref import WINDOW
    win = [c for c, v in ctx.spec["corners"].items() if "bias" in v]
    L = ["## Supply current against the reference current", "",
         f"IREF pin: {d[corners[0]]['iref_a'][_design_index(d, corners)] * 1e6:.0f} µA within "
         f"{(WINDOW[0] - 1) * 100:+.0f} / {(WINDOW[1] - 1) * 100:+.0f} % at every temperature and supply, "
         "its drift included (docs/lna_design.md, bias interface); every row is checked at the window's ends "
         f"(corners {', '.join(win) or 'none'} of the table above).", "",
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


def _design_index(d: dict, corners: list) -> int:
    """Index of the design value (scale 1) in an IREF sweep."""
    from ixla.blocks.lna.iref import SCALES
    return SCALES.index(1.0) if len(d[corners[0]]["iref_a"]) == len(SCALES) else len(d[corners[0]]["iref_a"]) // 2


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


def match_parts(ctx) -> list[str]:
    """The external input match with real parts (ixla.blocks.lna.match_parts, `make lna-match-parts`):
    the stated Q and tolerance, NF/S11/S21 per network ideal / lossy / ±tolerance, and a band plot."""
    from ixla.blocks.lna import match_parts as mp
    if ctx.spec.get("block", "lna") != "lna":
        return []
    L = ["## External input network with real parts", ""]
    path = Path(ctx.results_dir) / mp.RESULTS.name
    if not path.is_file():
        return L + [f"Not measured yet (`make lna-match-parts` writes build/results/{path.name}).", ""]
    r = json.loads(path.read_text())
    p = r["parts"]
    L += [f"The rows above hold with the stated ideal network. With real parts — inductors Q_L = {p['q_l']:g} and "
          f"capacitors Q_C = {p['q_c']:g} at {p['f_ref_hz'] / 1e9:g} GHz, series resistance ∝ f^{p['r_exponent_l']:g} "
          f"(inductors) and f^{p['r_exponent_c']:g} (capacitors), at the corner's temperature — and every value "
          f"±{p['tolerance'] * 100:g} % (all 2^n combinations; Monte Carlo {p['mc_draws']} draws, uniform, seed "
          f"{p['mc_seed']}), worst over {r['npts']} points of the band, views {', '.join(r['views'])}, "
          f"{len(r['corners'])} corners. NF at T0 as the rows; `typ` is the worst of the views' typical corner, "
          "`worst` over every corner and view.", ""]
    L += mp.table(r)
    st = r["networks"].get("stated", {}).get("summary")
    if st:
        L += ["", f"Penalty of real parts on the stated network: NF typ {st['ideal']['nf_typ_db']:.3f} → "
                  f"{st['lossy']['nf_typ_db']:.3f} dB (+{st['penalty_nf_typ_db']:.3f} dB), ±tolerance worst "
                  f"{st['tolerance']['nf_typ_db']:.3f} dB; S11 worst {st['ideal']['s11_worst_db']:.2f} → "
                  f"{st['lossy']['s11_worst_db']:.2f} dB (±tolerance {st['tolerance']['s11_worst_db']:.2f} dB)."]
    rec = r.get("recommended", "stated")
    if rec != "stated" and rec in r["networks"]:
        s = r["networks"][rec]["summary"]
        L += ["", f"Recommended: **{rec}** ({r['networks'][rec].get('note', '')}): NF typ with real parts "
                  f"{s['lossy']['nf_typ_db']:.3f} dB, {st['lossy']['nf_typ_db'] - s['lossy']['nf_typ_db']:.3f} dB "
                  f"below the stated network's (ideal {s['ideal']['nf_typ_db']:.3f} dB). The rows stay signed off "
                  "with the stated network; the recommended one would need the LNA re-signed with it."]
    for name in dict.fromkeys(["stated", rec]):
        L += ["", f"Per corner, network {name} (worst of the views):", ""] + mp.corner_table(r, name)
    v = r.get("validation")
    if v:
        L += ["", f"Model check (typ, schematic, stated network with its real-part resistors in ngspice): NF within "
                  f"{max(v['nf_sp_db'], v['nf_noise_db']):.4f} dB of `.sp` and `.noise`, S21 within {v['s21_db']:.4f} dB, "
                  f"worst-in-band S11 within {v['s11_worst_db']:.4f} dB."]
    png = "lna_match_parts.png"
    mp.plot(r, ctx.img / png)
    return L + ["", f"![{png}](img/{png})", ""]
