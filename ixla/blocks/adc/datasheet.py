"""The flash converter's own datasheet section (spec/adc.yaml `datasheet.sections`: converter),
called by ixla.check.datasheet: per-corner figures, area per B, and the plots (transfer curve,
DNL/INL per code, FFT spectra, Monte Carlo linearity histogram, layout picture), all read from
build/results/adc_<view>.json and adc_layout.json."""
from __future__ import annotations

import json

import numpy as np

from ixla import BUILD
from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import converter as C


def cell() -> str:
    return C.cell_name(6)


def _plots(det: dict, img, q: float) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    img.mkdir(parents=True, exist_ok=True)
    out = []
    typ = det.get("typ", {})
    # transfer curve and DNL/INL per code, every corner
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
    for co, d in det.items():
        th = np.array(d["thresholds"]) / q
        k = np.arange(1, len(th) + 1)
        ax[0].step(np.r_[th[0] - 1, th, th[-1] + 1], np.r_[0, k, k[-1]], where="post", lw=.8, label=co)
        ax[1].plot(k[1:], d["dnl"], ".-", lw=.6, ms=2, label=co)
        ax[2].plot(k, d["inl"], ".-", lw=.6, ms=2, label=co)
    ax[0].set(xlabel="input (ideal LSB, 15.6 mV)", ylabel="output code", title="transfer (static)")
    ax[1].set(xlabel="code", ylabel="DNL (LSB)", title="DNL, endpoint fit")
    ax[2].set(xlabel="transition", ylabel="INL (LSB)", title="INL, endpoint fit")
    for a in ax[1:]:
        a.axhline(0.5, color="k", lw=.8)
        a.axhline(-0.5, color="k", lw=.8)
    for a in ax:
        a.grid(alpha=.3)
    ax[2].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(img / "adc_transfer_dnl_inl.png", dpi=75)
    plt.close(fig)
    out.append("adc_transfer_dnl_inl.png")
    # spectra at typ
    if "low" in typ:
        fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
        for a, key, title in ((ax[0], "low", "low input frequency"), (ax[1], "nyq", "near fs/2")):
            s = np.array(typ[key]["spectrum_db"])
            n = 2 * (len(s) - 1)
            f = np.arange(len(s)) / n * 500
            a.plot(f, np.maximum(s, -120), lw=.8)
            a.set(xlabel="frequency (MHz)", ylabel="dBc", title=f"{title}: fin = {typ[key]['fin'] / 1e6:.1f} MHz, "
                  f"SNDR {typ[key]['sndr_db']:.1f} dB", ylim=(-100, 5))
            a.grid(alpha=.3)
        fig.tight_layout()
        fig.savefig(img / "adc_fft.png", dpi=75)
        plt.close(fig)
        out.append("adc_fft.png")
    if "mc" in typ:
        m = typ["mc"]
        fig, ax = plt.subplots(figsize=(5, 3.5))
        ax.hist(m["dnl_max"], bins=40, alpha=.6, label="max |DNL|")
        ax.hist(m["inl_max"], bins=40, alpha=.6, label="max |INL|")
        ax.axvline(0.5, color="k", lw=.8)
        ax.set(xlabel="LSB", ylabel="samples", title=f"linearity Monte Carlo (model): yield {m['model']:.1f} %")
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(img / "adc_mc_yield.png", dpi=75)
        plt.close(fig)
        out.append("adc_mc_yield.png")
    return out


def converter(ctx) -> list[str]:
    """Per-corner figures, area per B, plots."""
    from ixla.check.datasheet import layout_png
    raw = ctx.raw.get("schematic") or {}
    det = raw.get("detail", {})
    q = ab.lsb(6)
    L = ["## Converter figures per corner (schematic, short form)", ""]
    if det:
        L += ["| corner | DNL | INL | gain error | max trim code | ENOB near fs/2 | SFDR near fs/2 | P analog | "
              "P digital | P total | p_meta |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for co, d in det.items():
            f = raw["corners"][co]
            pm = f.get("p_meta")
            L.append(f"| {co} | {f['dnl_max_lsb']:.3f} | {f['inl_max_lsb']:.3f} | {100 * d['gain_error']:+.1f} % | "
                     f"{max(abs(c) for c in d['codes'])} | {f['enob_nyq_bit']:.2f} | {d['nyq']['sfdr_dbc']:.1f} dBc | "
                     f"{1e3 * d['p_analog_w']:.2f} mW | {1e3 * d['p_digital_w']:.2f} mW | {1e3 * f['power_w']:.2f} mW | "
                     f"{'—' if pm is None else format(pm, '.1e')} |")
        t = det.get("typ", {})
        if "nyq_jitter" in t:
            L += ["", f"Near fs/2 with {t['nyq_jitter']['jitter'] * 1e12:g} ps rms clock jitter (typ): ENOB "
                  f"{t['nyq_jitter']['enob_bit']:.2f} bit (without: {raw['corners']['typ']['enob_nyq_bit']:.2f})."]
        L += ["", f"Results: {raw.get('form')} form. Gain error: the comparators' "
              "threshold is compressed against (VRP − VRN) (docs/adc_converter.md); the full scale is "
              "2^B fitted LSBs, the sine's amplitude −0.5 dB of it.", ""]
    lay = BUILD / "results" / "adc_layout.json"
    if lay.is_file():
        d = json.loads(lay.read_text())
        L += ["## Area per resolution", "", "| B | cell | size (µm) | area (mm²) | DRC | LVS |", "|---|---|---|---|---|---|"]
        for b in sorted(d["area_mm2"], key=int):
            w, h = d["size_um"][b]
            drc = d["drc"].get(b)
            L.append(f"| {b} | adc_b{b} | {w:.1f} × {h:.1f} | {d['area_mm2'][b]:.4f} | "
                     f"{'—' if drc is None else ('clean' if drc[0] else f'{drc[1]} errors')} | "
                     f"{'match' if d['lvs'].get(b) else ('—' if b not in d['lvs'] else 'MISMATCH')} |")
        L.append("")
    files = _plots(det, ctx.img, q) if det else []
    gds = BUILD / "adc_layout" / "b6" / "adc_b6.gds"
    if layout_png(gds, ctx.img / "adc_layout_b6.png"):
        files.append("adc_layout_b6.png")
    L += ["## Plots", ""] + [f"![{f}](img/{f})" for f in files] + [""]
    return L
