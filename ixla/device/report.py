"""The characterisation run: sweeps of the unit over corners and temperatures, the noise method
against ngspice, and the plots and Markdown report that `make char` writes."""
from __future__ import annotations

import os
import time
from pathlib import Path

import numpy as np

from ixla import BUILD, ROOT, jsonout
from ixla.device import characterize as ch
from ixla.device import hbt_noise, sizing
from ixla.device import noise_params as npar
from ixla.device.model_params import unit_resistances
from ixla.sim.ngspice import write_atomic


def _savefig(fig, path: Path) -> None:
    """fig.savefig to a temporary name in the same folder, then rename into place."""
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp.png")
    try:
        fig.savefig(tmp, dpi=80)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)

TEMPS = (-40.0, 27.0, 125.0)
FREQS = (0.5e9, 1e9, 2e9, 3e9)
# agreement points: (N, IC total) across the sizes the LNA may use
AGREE_POINTS = ((8, 4e-3), (16, 4e-3), (32, 6e-3), (64, 8e-3), (128, 8e-3))
SHORT_AGREE = ((16, 4e-3), (64, 8e-3))


def _say(msg: str) -> None:
    print(f"[char] {msg}", flush=True)


def dc_curves(short: bool) -> list[dict]:
    combos = [(c, t) for c in ch.CORNERS for t in TEMPS]
    if short:
        combos = [("typ", 27.0)]
    out = []
    for i, (c, t) in enumerate(combos, 1):
        _say(f"DC sweep {i}/{len(combos)}: {c}, {t:g} C")
        out.append(ch.dc_sweep(c, t))
    return out


def noise_curves(short: bool) -> list[dict]:
    combos = [(c, t) for c in ch.CORNERS for t in TEMPS] if not short else [("typ", 27.0)]
    out = []
    for i, (c, t) in enumerate(combos, 1):
        for f in (FREQS if not short else (2e9,)):
            _say(f"unit noise {i}/{len(combos)}: {c}, {t:g} C, {f / 1e9:g} GHz")
            u = sizing.unit_noise(sizing.unit_table(f, c, t))
            out.append({"corner": c, "temp": t, "freq": f, **u})
    return out


def rb_re_table() -> list[dict]:
    rows = []
    for c in ch.CORNERS:
        for t in TEMPS:
            sat = ch.rb_re_saturation(c, t, freqs=(10e9, 20e9, 40e9))
            m = unit_resistances(ch.corner_lib(c), t)
            rows.append({"corner": c, "temp": t, "re_z12": sat["re_ohm"], "rb_sat": sat["rb_ohm"],
                         "re_model": m["re"], "rb_model": m["rbx"] + m["rbi"]})
    return rows


def agreement(points) -> list[dict]:
    rows = []
    for k, (n, ic) in enumerate(points, 1):
        for f in (0.5e9, 3e9):
            _say(f"eq. vs ngspice {k}/{len(points)}: N={n}, IC={ic * 1e3:g} mA, {f / 1e9:g} GHz")
            p = hbt_noise.point(n, ic, f)
            nf_opt = hbt_noise.nf_at_zopt_ngspice(p)
            rows.append({"n": n, "ic_a": ic, "freq": f, "nfmin_eq": p["nfmin_db"],
                         "nf_zopt_ngspice": nf_opt, "nfmin_sp": p["nfmin_db_ngspice_sp"],
                         "nf50_eq": p["nf50_db"], "nf50_ngspice": p["nf50_db_ngspice"],
                         "ropt_eq": p["zsopt_ohm"][0], "ropt_sp": p["zsopt_ohm_ngspice_sp"][0],
                         "rn_eq": p["rn_ohm"], "rn_sp": p["rn_ohm_ngspice_sp"]})
    return rows


def plot_all(dcs, noises, nmap, img: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    img.mkdir(parents=True, exist_ok=True)
    names = []

    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for d in dcs:
        lab = f"{d['corner']} {d['temp']:g}C"
        ax[0].semilogx(d["ic"] * 1e3, d["beta"], label=lab)
        ax[1].loglog(d["ic"] * 1e3, d["gm"] * 1e3, label=lab)
    ax[1].loglog(dcs[0]["ic"] * 1e3, dcs[0]["ic"] / 0.02585 * 1e3, "k:", label="IC/VT (27C)")
    ax[0].set(xlabel="IC per unit (mA)", ylabel="beta", title="npn13G2 unit, VCE=1 V")
    ax[1].set(xlabel="IC per unit (mA)", ylabel="gm (mS)", title="gm")
    ax[1].legend(fontsize=6)
    for a in ax:
        a.grid(True, which="both", alpha=.3)
    fig.tight_layout()
    _savefig(fig, img / "beta_gm.png")
    names.append("beta_gm.png")
    plt.close(fig)

    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for u in noises:
        if u["freq"] != 2e9 and len(noises) > 1:
            continue
        lab = f"{u['corner']} {u['temp']:g}C"
        ax[0].semilogx(u["ic"] * 1e3, u["nfmin_db"], label=lab)
        ax[1].loglog(u["ic"] * 1e3, (1 / u["yopt"]).real, label=lab)
    ax[0].set(xlabel="IC per unit (mA)", ylabel="NFmin (dB)", title="NFmin, eq. (2), 2 GHz")
    ax[1].set(xlabel="IC per unit (mA)", ylabel="Re(Zsopt) per unit (ohm)", title="Ropt, 2 GHz")
    ax[0].legend(fontsize=6)
    for a in ax:
        a.grid(True, which="both", alpha=.3)
    fig.tight_layout()
    _savefig(fig, img / "nfmin_ropt.png")
    names.append("nfmin_ropt.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 4))
    for ic, rows in nmap.items():
        ax.plot([r["n"] for r in rows], [r["nf50_db"] for r in rows], "o-", label=f"IC={ic * 1e3:g} mA")
    ax.set(xscale="log", xlabel="N (units)", ylabel="NF at 50 ohm (dB)",
           title="NF at 50 ohm vs N, 2 GHz, typ 27 C")
    ax.grid(True, which="both", alpha=.3)
    ax.legend()
    fig.tight_layout()
    _savefig(fig, img / "nf50_vs_n.png")
    names.append("nf50_vs_n.png")
    plt.close(fig)
    return names


def nf_vs_n(ics=(4e-3, 8e-3), ns=(4, 8, 16, 32, 64, 128, 256)) -> dict:
    """NF at 50 ohm against N at fixed total IC (2 GHz, typ, 27 C), from the scaled map."""
    out = {}
    m = sizing.array_map(2e9, ns)
    for ic in ics:
        rows = []
        for n in ns:
            cand = [r for r in m if r["n"] == n]
            r = min(cand, key=lambda r: abs(np.log(r["ic_a"] / ic)))
            rows.append(r)
        out[ic] = rows
    return out


def write_report(short: bool = False, out_md: Path | None = None, out_dir: Path | None = None) -> dict:
    """The characterisation: plots into <out_dir>/img and the report <out_dir>/characterization.md
    (out_dir default docs/; --short: plots only, under build/char/img)."""
    t0 = time.time()
    dcs = dc_curves(short)
    noises = noise_curves(short)
    agree = agreement(SHORT_AGREE if short else AGREE_POINTS)
    rbre = [] if short else rb_re_table()
    nmap = nf_vs_n()
    out_dir = Path(out_dir or ROOT / "docs")
    img = (BUILD / "char" / "img") if short else (out_dir / "img")
    plots = plot_all(dcs, noises, nmap, img)
    res = {"agreement": agree, "rb_re": rbre, "seconds": time.time() - t0}
    (BUILD / "char").mkdir(parents=True, exist_ok=True)
    write_atomic(BUILD / "char" / "agreement.json", jsonout.dumps(res, indent=1))
    if not short:
        md = _markdown(dcs, agree, rbre, plots)
        write_atomic(out_md or out_dir / "characterization.md", md)
    _say(f"done in {res['seconds']:.0f} s")
    return res


def _markdown(dcs, agree, rbre, plots) -> str:
    L = ["# npn13G2 unit characterisation (generated by `make char`)", "",
         "Unit: npn13G2 Nx=1, le=0.9 um, we=0.07 um, VCE = 1.0 V.  Method: docs/noise_method.md.", "",
         "## beta and gm at IC = 0.25 mA per unit", "", "| corner | T (C) | VBE (V) | beta | gm (mS) | IC/VT (mS) |",
         "|---|---|---|---|---|---|"]
    for d in dcs:
        L.append(f"| {d['corner']} | {d['temp']:g} | {ch.at_ic(d, 2.5e-4, 'vbe'):.4f} | "
                 f"{ch.at_ic(d, 2.5e-4, 'beta'):.0f} | {ch.at_ic(d, 2.5e-4, 'gm') * 1e3:.2f} | "
                 f"{2.5e-4 / (npar.K * npar.kelvin(d['temp']) / npar.Q) * 1e3:.2f} |")
    L += ["", "## rE and rB from Z-parameters in saturation (2022 paper, Fig. 4) against the model card", "",
          "rE = Re{Z12}, rB = Re{Z11 - Z12}, VCE = 0.2 V, VBE = 0.95 V, mean over 10-40 GHz (flat there).", "",
          "| corner | T (C) | rE extracted | rE model | rB extracted (saturation) | rBX+rBI model |",
          "|---|---|---|---|---|---|"]
    for r in rbre:
        L.append(f"| {r['corner']} | {r['temp']:g} | {r['re_z12']:.1f} | {r['re_model']:.1f} | "
                 f"{r['rb_sat']:.1f} | {r['rb_model']:.1f} |")
    L += ["", "## Method against ngspice (typ, 27 C)", "",
          "NFmin eq. (2) against ngspice .noise with the source at the method's Zsopt (near the optimum); "
          "NF at 50 ohm eq. against ngspice .noise; ngspice's own .sp noise parameters beside.", "",
          "| N | IC (mA) | f (GHz) | NFmin eq | NF(Zsopt) ngspice | diff | NFmin .sp | NF50 eq | NF50 ngspice | diff | Ropt eq | Ropt .sp | Rn eq | Rn .sp |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in agree:
        L.append(f"| {r['n']} | {r['ic_a'] * 1e3:g} | {r['freq'] / 1e9:g} | {r['nfmin_eq']:.3f} | "
                 f"{r['nf_zopt_ngspice']:.3f} | {r['nfmin_eq'] - r['nf_zopt_ngspice']:+.3f} | {r['nfmin_sp']:.3f} | "
                 f"{r['nf50_eq']:.3f} | {r['nf50_ngspice']:.3f} | {r['nf50_eq'] - r['nf50_ngspice']:+.3f} | "
                 f"{r['ropt_eq']:.1f} | {r['ropt_sp']:.1f} | {r['rn_eq']:.2f} | {r['rn_sp']:.2f} |")
    L += ["", "## Plots", ""] + [f"![{p}](img/{p})" for p in plots] + [""]
    return "\n".join(L)
