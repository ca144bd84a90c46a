"""The flash converter's own datasheet section (spec/adc.yaml `datasheet.sections`: converter),
called by ixla.check.datasheet: per-corner figures, area per B, and the plots (transfer curve,
DNL/INL per code, FFT spectra, Monte Carlo linearity histogram, layout picture), all read from
build/results/adc_<view>.json and adc_layout.json."""
from __future__ import annotations

import json
import re

import numpy as np

from ixla import BUILD
from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import converter as C
from ixla.errors import UsageError

SECTION = "Converter figures per corner (schematic, short form)"
HEAD = ("| corner | DNL | INL | gain error | max trim code | ENOB near fs/2 | SFDR near fs/2 | P analog | "
        "P digital | P total | p_meta |")
NOT_MEASURED = "not measured"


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
    def arr(x):                       # an undecided level and what depends on it: a gap
        return np.array([np.nan if v is None else v for v in x], float)
    for co, d in det.items():
        th = arr(d["thresholds"]) / q
        k = np.arange(1, len(th) + 1)
        ax[0].step(np.r_[th[0] - 1, th, th[-1] + 1], np.r_[0, k, k[-1]], where="post", lw=.8, label=co)
        ax[1].plot(k[1:], arr(d["dnl"]), ".-", lw=.6, ms=2, label=co)
        ax[2].plot(k, arr(d["inl"]), ".-", lw=.6, ms=2, label=co)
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


def max_trim(codes, where: str = "codes") -> int:
    """The largest |trim code| of a corner's slices (a code missing or not whole: an error)."""
    if not codes or any(not isinstance(c, int) or isinstance(c, bool) for c in codes):
        raise UsageError(f"{where}: trim codes missing or not whole numbers")
    return max(abs(c) for c in codes)


def _fig(d: dict, key: str, where: str):
    """d[key] (a path of keys 'a.b'); absent: one error naming where; None: not measured."""
    v = d
    for k in key.split("."):
        if not isinstance(v, dict) or k not in v:
            raise UsageError(f"{where}: no figure {key}")
        v = v[k]
    return v


def _num(v, fmt: str, unit: str = "", scale: float = 1.0) -> str:
    return NOT_MEASURED if v is None else f"{scale * v:{fmt}}{unit}"


def corner_row(co: str, f: dict, d: dict, where: str = "results") -> str:
    """The converter table's row of corner co from its figures f (results 'corners') and detail d
    (results 'detail'); a figure that was not measured (None) reads 'not measured', one that is
    absent is an error naming the results and the corner."""
    w = f"{where}: corner {co}"
    pm = _fig(f, "p_meta", w)
    return (f"| {co} | {_num(_fig(f, 'dnl_max_lsb', w), '.3f')} | {_num(_fig(f, 'inl_max_lsb', w), '.3f')} | "
            f"{_num(_fig(d, 'gain_error', w), '+.1f', ' %', 100)} | {max_trim(_fig(d, 'codes', w), w)} | "
            f"{_num(_fig(f, 'enob_nyq_bit', w), '.2f')} | {_num(_fig(d, 'nyq.sfdr_dbc', w), '.1f', ' dBc')} | "
            f"{_num(_fig(d, 'p_analog_w', w), '.2f', ' mW', 1e3)} | "
            f"{_num(_fig(d, 'p_digital_w', w), '.2f', ' mW', 1e3)} | "
            f"{_num(_fig(f, 'power_w', w), '.2f', ' mW', 1e3)} | {_num(pm, '.1e')} |")


def converter(ctx) -> list[str]:
    """Per-corner figures, area per B, plots."""
    from ixla.check.datasheet import layout_png
    raw = ctx.raw.get("schematic") or {}
    det = raw.get("detail", {})
    q = ab.lsb(6)
    where = f"results {ctx.results_dir}/adc_sch.json"
    L = [f"## {SECTION}", ""]
    if det:
        L += [HEAD, "|---|---|---|---|---|---|---|---|---|---|---|"]
        for co, d in det.items():
            L.append(corner_row(co, _fig(raw, f"corners.{co}", where), d, where))
        t = det.get("typ", {})
        if "nyq_jitter" in t:
            L += ["", f"Near fs/2 with {t['nyq_jitter']['jitter'] * 1e12:g} ps rms clock jitter (typ): ENOB "
                  f"{t['nyq_jitter']['enob_bit']:.2f} bit (without: "
                  f"{_num(_fig(raw, 'corners.typ.enob_nyq_bit', where), '.2f')})."]
        nm = []
        for co, d in det.items():
            by: dict = {}
            for k, why in (d.get("not_measured") or {}).items():
                by.setdefault(why, []).append(k)
            nm += [f"- {co}: " + "; ".join(f"{', '.join(ks)}: {why}" for why, ks in by.items())] if by else []
        if nm:
            L += ["", "Not measured (each such figure fails its check):", ""] + nm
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


# ---------------------------------------------------------------- the committed datasheet, held
def sections(text: str) -> dict[str, str]:
    """{'## ' heading: its text up to the next heading} (what comes before the first is left out)."""
    parts = re.split(r"^## (.+)$", text, flags=re.M)
    return {parts[i].strip(): parts[i + 1] for i in range(1, len(parts) - 1, 2)}


def _cells(line: str, tail: int | None = None) -> list[str] | None:
    """The cells of a Markdown table row ('| a | b |'); tail: split only the last `tail` cells off
    (the first cells may hold '|', as the spec's conditions do).  None: not a row."""
    t = line.strip()
    if not (t.startswith("| ") and t.endswith(" |")):
        return None
    t = t[2:-2]
    return t.rsplit(" | ", tail) if tail is not None else t.split(" | ")


def _spec_table(text: str, spec: dict, why: list) -> tuple[dict, set] | None:
    """The specification table of a datasheet text: ({row id: its cells after the brief}, the
    failing checks {(row, view, corner)} its line under the table names); reasons appended to
    `why` where the table is not the generator's (header, a row's name, condition, limit or brief
    as spec/adc.yaml states it, a row's cell count)."""
    from ixla.check import datasheet as ds
    body = sections(text).get("Specification")
    if body is None:
        why.append("no section 'Specification'")
        return None
    tail = 2 * len([v for v in spec["views"] if v != "layout"]) + 2
    gen = ds._table(spec, [])
    lines = [x for x in body.splitlines() if x.startswith("|")]
    if lines[:2] != gen[:2]:
        why.append("Specification: the table's header is not the one the generator writes")
        return None
    have = {}
    for x in lines[2:]:
        c = _cells(x, tail)
        if c is None or len(c) != tail + 1:
            why.append(f"Specification: a row that does not parse: {x[:80]!r}")
            continue
        have[c[0]] = c[1:]
    out = {}
    for r, g in zip(spec["rows"], gen[2:]):
        head = _cells(g, tail)[0]
        if head not in have:
            why.append(f"Specification: no row '{r['name']}' with the condition, limit and brief spec/adc.yaml states")
        else:
            out[r["id"]] = have[head]
    m = re.search(r"checks pass\. Failing: (.*)$", body, flags=re.M)
    failing = set(re.findall(r"(\w+) \((\w+), ([\w.+-]+)\)", m.group(1))) if m else set()
    return out, failing


def stale_at(text: str, raw: dict, corners, spec: dict | None = None) -> list[str]:
    """Why the datasheet `text` does not show the schematic results `raw` (characterize()'s
    document) at `corners`; [] when it does.  Held, as printed: the specification table's
    typical cell (sch) of every row, its worst cell (sch) where that corner is one of `corners`,
    no figure at `corners` worse than the printed worst, and the failing checks it names at
    `corners`; the converter table's row of each corner, cell by cell.  A section, table, row or
    cell that is not there or not the generator's is a reason too."""
    from ixla.check import datasheet as ds
    from ixla.check import spec as spec_mod
    from ixla.check.table import evaluate
    spec = spec or spec_mod.load("adc")
    corners = list(corners)
    why: list[str] = []
    res = {"schematic": {c: _fig(raw, f"corners.{c}", "results") for c in corners}}
    rows = [x for x in evaluate(spec, res) if x["view"] == "schematic" and x["corner"] in corners]
    tab = _spec_table(text, spec, why)
    if tab is not None:
        cells, failing = tab
        sch = [v for v in spec["views"] if v != "layout"].index("schematic")
        for r in spec["rows"]:
            mine = {x["corner"]: x["value"] for x in rows if x["row"] == r["id"]}
            if r["id"] not in cells or not mine:
                continue
            typ, worst = cells[r["id"]][2 * sch], cells[r["id"]][2 * sch + 1]
            if "typ" in mine and typ != ds._fmt(mine["typ"]):
                why.append(f"Specification: {r['name']}: typ (sch) {typ!r}, these results {ds._fmt(mine['typ'])!r}")
            m = re.fullmatch(r"(\S+) \((\S+)\)", worst)
            if worst == "—":
                if any(v is not None for v in mine.values()):
                    why.append(f"Specification: {r['name']}: worst (sch) '—', these results have a figure")
                continue
            if m is None:
                why.append(f"Specification: {r['name']}: worst (sch) {worst!r} does not parse")
                continue
            wv, wc = m.groups()
            if wc in mine and ds._fmt(mine[wc]) != wv:
                why.append(f"Specification: {r['name']}: worst (sch) {wv} at {wc}, these results {ds._fmt(mine[wc])}")
            for c, v in mine.items():
                v4 = None if v is None else float(f"{v:.4g}")
                if v4 is not None and (v4 < float(wv) if r["kind"] == "min" else v4 > float(wv)):
                    why.append(f"Specification: {r['name']}: {c} {v:.4g} is worse than the printed worst {wv} ({wc})")
        doc = {(k, c) for k, v, c in failing if v == "schematic" and c in corners}
        now = {(x["row"], x["corner"]) for x in rows if not x["pass"]}
        for k, c in sorted(doc ^ now):
            why.append(f"Specification: {k} (schematic, {c}) {'fails' if (k, c) in now else 'passes'} with these "
                       f"results, the datasheet says it {'passes' if (k, c) in now else 'fails'}")
    body = sections(text).get(SECTION)
    if body is None:
        return why + [f"no section '{SECTION}'"]
    lines = [x for x in body.splitlines() if x.startswith("|")]
    if not lines or lines[0] != HEAD:
        return why + [f"{SECTION}: the table's header is not the one the generator writes"]
    names = _cells(HEAD)
    for c in corners:
        have = [x for x in lines[2:] if x.startswith(f"| {c} |")]
        if len(have) != 1:
            why.append(f"{SECTION}: {len(have)} rows of corner {c}, one expected")
            continue
        got, exp = _cells(have[0]), _cells(corner_row(c, res["schematic"][c], _fig(raw, f"detail.{c}", "results")))
        if got is None or len(got) != len(exp):
            why.append(f"{SECTION}: {c}: {0 if got is None else len(got)} cells, {len(exp)} expected")
            continue
        why += [f"{SECTION}: {c}: {n} {g!r}, these results {e!r}" for n, g, e in zip(names, got, exp) if g != e]
    return why


def inputs_stale(text: str, spec: dict | None = None, unmet_entries: list | None = None) -> list[str]:
    """Why the datasheet `text` is not what its generator writes from the tracked inputs alone;
    [] when it is: the title, the corners line and the specification table's row, condition,
    limit and brief columns from spec/adc.yaml; the count of checks from the table's size; the
    failing checks it names, and those it says were not measured, against the unmet list (what
    `make check` holds them to)."""
    from ixla.check import datasheet as ds
    from ixla.check import spec as spec_mod
    from ixla.check import unmet
    from ixla.check.table import expected, key
    spec = spec or spec_mod.load("adc")
    listed = {(k[1], k[3], k[2]) for k in map(key, unmet.load() if unmet_entries is None else unmet_entries)
              if k[0] == spec["block"]}               # (row, view, corner), as the datasheet names them
    why: list[str] = []
    title = f"# {cell()}: {spec['title']} (generated by `make datasheet`)"
    if title not in text.splitlines():
        why.append(f"no title line {title!r}")
    if ds._corners_line(spec) not in text.splitlines():
        why.append("the corners line is not spec/adc.yaml's corners")
    tab = _spec_table(text, spec, why)
    if tab is not None:
        failing = {(k, v, c) for k, v, c in tab[1]}
        n = expected(spec)
        m = re.search(r"^(\d+) of (\d+) row/corner/view checks pass\.", sections(text)["Specification"], flags=re.M)
        if not m or int(m.group(2)) != n or int(m.group(1)) != n - len(failing):
            why.append(f"Specification: the count of checks is not {n - len(failing)} of {n}")
        for k in sorted(failing - listed):
            why.append(f"Specification: {k[0]} ({k[1]}, {k[2]}) fails there and is not in the unmet list")
        for k in sorted(listed - failing):
            why.append(f"Specification: {k[0]} ({k[1]}, {k[2]}) is in the unmet list and passes there")
    m = re.search(r"^\*\*Incomplete: (\d+) figure\(s\) not measured yet, listed in spec/unmet\.yaml: (.*)\*\*$",
                  text, flags=re.M)
    if m:
        inc = set((k, v, c) for k, v, c in re.findall(r"(\w+) \((\w+), ([\w.+-]+)\)", m.group(2)))
        if len(inc) != int(m.group(1)) or inc - listed:
            why.append("the 'Incomplete' line names figures the unmet list does not hold, or miscounts them")
    return why
