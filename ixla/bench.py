"""`make bench`: time each stage of the flow and split its wall time between Ixla's own Python
(in-process, which includes the kit's PCell code that KLayout runs inside it) and the external
tools it drives: the kit's DRC/LVS decks (run_drc.py / run_lvs.py), ngspice and klayout-pex.

Stages: characterisation (`ixla char --short`); per N (arrays): generation of every view, DRC,
LVS, extraction, simulation per corner (op of the array's netlist, and of the extracted one when
extraction finished); the LNA at the design's N: layout, DRC, LVS, extraction, benches per corner.

Every subprocess.run the flow makes is timed (a wrapper around subprocess.run), so a stage's
tool time is the union of its subprocesses' wall intervals; the rest is in-process time.
CPU time is split the same way with getrusage (self vs children).

    python -m ixla.bench [--ns 4,16,64,128] [--pex-timeout S] [--skip STAGE,...] [--out docs/bench.md]
"""
from __future__ import annotations

import json
import math
import os
import platform
import resource
import subprocess
import sys
import threading
import time
import traceback
from pathlib import Path

from ixla import BUILD, ROOT

OUT = BUILD / "bench"
_REAL_RUN = subprocess.run
_LOCK = threading.Lock()
_CALLS: list[tuple[float, float, str]] = []      # (start, end, tool)


def _tool(cmd) -> str:
    s = " ".join(map(str, cmd)) if isinstance(cmd, (list, tuple)) else str(cmd)
    if "run_drc" in s:
        return "drc"
    if "run_lvs" in s:
        return "lvs"
    if "ngspice" in s:
        return "ngspice"
    if "kpex" in s:
        return "kpex"
    if "openvaf" in s:
        return "openvaf"
    return Path(str(cmd[0] if isinstance(cmd, (list, tuple)) else s.split()[0])).name


def _timed_run(*a, **kw):
    t0 = time.monotonic()
    try:
        return _REAL_RUN(*a, **kw)
    finally:
        t1 = time.monotonic()
        cmd = a[0] if a else kw.get("args", "?")
        with _LOCK:
            _CALLS.append((t0, t1, _tool(cmd)))


def _union(intervals) -> float:
    tot, end = 0.0, -math.inf
    for a, b in sorted(intervals):
        if b <= end:
            continue
        tot += b - max(a, end)
        end = b
    return tot


class Stage:
    """Times one stage: wall, in-process vs subprocess wall, CPU self vs children."""

    def __init__(self, records: list, stage: str, n=None, corner=None, **info):
        self.records, self.rec = records, dict(stage=stage, n=n, corner=corner, **info)

    def __enter__(self):
        self.k0 = len(_CALLS)
        self.t0 = time.monotonic()
        self.r0s = resource.getrusage(resource.RUSAGE_SELF)
        self.r0c = resource.getrusage(resource.RUSAGE_CHILDREN)
        label = " ".join(str(x) for x in (self.rec["stage"], self.rec["n"] or "", self.rec["corner"] or "") if x != "")
        print(f"[bench] {label} ...", flush=True)
        return self.rec

    def __exit__(self, et, ev, tb):
        t1 = time.monotonic()
        r1s = resource.getrusage(resource.RUSAGE_SELF)
        r1c = resource.getrusage(resource.RUSAGE_CHILDREN)
        calls = _CALLS[self.k0:]
        by_tool: dict[str, float] = {}
        for a, b, tool in calls:
            by_tool[tool] = by_tool.get(tool, 0.0) + (b - a)
        wall = t1 - self.t0
        tool_wall = min(wall, _union([(a, b) for a, b, _ in calls]))
        self.rec.update(wall_s=wall, tool_wall_s=tool_wall, own_wall_s=wall - tool_wall,
                        tools=by_tool, subprocesses=len(calls),
                        cpu_self_s=(r1s.ru_utime + r1s.ru_stime) - (self.r0s.ru_utime + self.r0s.ru_stime),
                        cpu_children_s=(r1c.ru_utime + r1c.ru_stime) - (self.r0c.ru_utime + self.r0c.ru_stime),
                        ok=et is None)
        if et is not None:
            self.rec["error"] = f"{et.__name__}: {str(ev).splitlines()[0] if str(ev) else ''}"[:300]
            print(f"[bench]   FAILED: {self.rec['error']}", flush=True)
            if not isinstance(ev, (subprocess.TimeoutExpired,)) and os.environ.get("IXLA_BENCH_TRACE"):
                traceback.print_exception(et, ev, tb)
        print(f"[bench]   {wall:.1f} s (tools {tool_wall:.1f} s: "
              + ", ".join(f"{k} {v:.1f}" for k, v in by_tool.items()) + ")", flush=True)
        self.records.append(self.rec)
        return et is None or issubclass(et, Exception)   # a failed stage is recorded, the bench goes on


# -- stages ------------------------------------------------------------------------------


def _corners() -> dict:
    from ixla.blocks.lna.benches import spec
    return spec()["corners"]


def stage_char(rec):
    from ixla.device import report as char_report
    with Stage(rec, "characterisation (ixla char --short)"):
        char_report.write_report(short=True)


def stage_arrays(rec, ns, pex_timeout: float, skip: set):
    from ixla.blocks.array import layout as arr
    from ixla.signoff import pex
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    from ixla.blocks.array import views as array_views, va
    root = OUT / "arrays"
    for n in ns:
        name = f"hbt_array_n{n}"
        d = root / name
        with Stage(rec, "array generation", n) as r:
            array_views.write_array(n, root)
            p = arr.array_plan(n)
            r["area_um2"] = p.bbox.area() * 1e-6
            r["gds_bytes"] = (d / f"{name}.gds").stat().st_size
        gds, cdl = d / f"{name}.gds", d / f"{name}.cdl"
        if "drc" not in skip:
            with Stage(rec, "DRC", n) as r:
                x = run_drc(gds, name, OUT / "runs" / f"drc_{name}")
                r["result"] = x.summary()
        if "lvs" not in skip:
            with Stage(rec, "LVS", n) as r:
                x = run_lvs(gds, cdl, name, OUT / "runs" / f"lvs_{name}", ports=arr.PORTS)
                r["result"] = x.summary()
        ext = None
        if "pex" not in skip:
            with Stage(rec, "extraction", n) as r:
                run_dir = OUT / "runs" / f"pex_{name}"
                raw = pex.run_kpex(gds.resolve(), name, cdl.resolve(), run_dir, timeout=pex_timeout)
                text = pex.stitch(raw.read_text(), name, pex.subckt_ports(cdl, name))
                ext = run_dir / f"{name}.pex.spice"
                ext.write_text(text)
                r["result"] = text.splitlines()[1].lstrip("* ")
        if "sim" not in skip:
            for cn, c in _corners().items():
                for label, net in (("schematic", d / f"{name}.spice"), ("extracted", ext)):
                    if net is None:
                        continue
                    with Stage(rec, "simulation (array op + S-params)", n, cn, netlist=label) as r:
                        op, sp = va.array_sp(n, va.default_ic(n), 1.0, c["temp"], c["hbt"],
                                             str(Path(net).resolve()), OUT / "sim" / f"{name}_{cn}_{label}")
                        r["result"] = f"VBE {op['a_vbe']:.4f} V, {len(sp['frequency'])} frequencies"


def stage_lna(rec, pex_timeout: float, skip: set):
    from ixla.blocks.lna import benches as lna_benches, signoff as lna_signoff
    from ixla.signoff import pex
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    import klayout.db as db
    from ixla.blocks.lna import layout as lna, netlist as nl
    p = lna_signoff.params()
    with Stage(rec, "LNA layout + netlists", p.n) as r:
        ref = lna_signoff.write_design_views(OUT / "lna")
        ly = db.Layout()
        ly.read(str(ref["gds"]))
        r["area_um2"] = lna.area_um2(ly.cell(ref["cell"]))
        r["gds_bytes"] = ref["gds"].stat().st_size
    cell = ref["cell"]
    if "drc" not in skip:
        with Stage(rec, "LNA DRC", p.n) as r:
            r["result"] = run_drc(ref["gds"], cell, OUT / "runs" / f"drc_{cell}").summary()
    if "lvs" not in skip:
        with Stage(rec, "LNA LVS", p.n) as r:
            r["result"] = run_lvs(ref["gds"], ref["cdl"], cell, OUT / "runs" / f"lvs_{cell}",
                                   ports=nl.pins(p)).summary()
    if "pex" not in skip:
        with Stage(rec, "LNA extraction", p.n) as r:
            run_dir = OUT / "runs" / f"pex_{cell}"
            raw = pex.run_kpex(ref["gds"].resolve(), cell, ref["cdl"].resolve(), run_dir, timeout=pex_timeout)
            text = pex.stitch(raw.read_text(), cell, pex.subckt_ports(ref["cdl"], cell))
            (run_dir / f"{cell}.pex.spice").write_text(text)
            r["result"] = text.splitlines()[1].lstrip("* ")
    if "sim" not in skip:
        for cn in _corners():
            with Stage(rec, "LNA benches (all)", p.n, cn) as r:
                res = lna_benches.characterize(ref["spice"], cell, view="bench", corners=[cn],
                                               params=p, write_json=False)[cn]
                r["result"] = f"S21>={res['s21_min_db']:.2f} dB NF<={res['nf_max_db']:.3f} dB"
            if not r["ok"]:       # the full set failed (e.g. Monte Carlo): time the spec benches alone
                with Stage(rec, "LNA benches (sp, noise, op)", p.n, cn) as r2:
                    res = lna_signoff.run_spec_benches(ref["spice"], cell, p, [cn], "bench")[cn]
                    r2["result"] = f"S21>={res['s21_min_db']:.2f} dB NF<={res['nf_max_db']:.3f} dB"


# -- report ------------------------------------------------------------------------------


def _slope(points) -> float | None:
    """Least-squares slope of log(t) against log(n) (the exponent of t ~ n^k)."""
    pts = [(math.log(n), math.log(t)) for n, t in points if n and t and t > 0]
    if len(pts) < 2:
        return None
    mx = sum(x for x, _ in pts) / len(pts)
    my = sum(y for _, y in pts) / len(pts)
    sxx = sum((x - mx) ** 2 for x, _ in pts)
    return sum((x - mx) * (y - my) for x, y in pts) / sxx if sxx else None


def _reading(recs: list[dict], meta: dict) -> list[str]:
    """The numbers' plain reading: shares without extraction, growth against the layout."""
    tot = sum(r["wall_s"] for r in recs)
    own = sum(r["own_wall_s"] for r in recs)
    nopex = [r for r in recs if "extraction" not in r["stage"]]
    t2, o2 = sum(r["wall_s"] for r in nopex), sum(r["own_wall_s"] for r in nopex)
    gen = {r["n"]: r["wall_s"] for r in recs if r["stage"] == "array generation" and r["ok"]}
    pex = {r["n"]: r["wall_s"] for r in recs if r["stage"] == "extraction" and r["ok"]}
    drc = {r["n"]: r["wall_s"] for r in recs if r["stage"] == "DRC" and r["ok"]}
    L = ["", "## Reading", "",
         f"- Ixla's own Python is {own:.0f} s of {tot:.0f} s ({own / tot:.1%}). Without extraction the "
         f"flow takes {t2:.0f} s, of which {o2:.0f} s ({o2 / t2:.0%}) is in-process: the rest is the "
         "floor set by the kit's decks and ngspice."]
    if drc:
        lo, hi = min(drc), max(drc)
        L.append(f"- DRC and LVS cost is nearly flat in N (DRC {drc[lo]:.0f} s at N={lo}, {drc[hi]:.0f} s "
                 f"at N={hi}): the decks' start-up and rule loading dominate, not the geometry.")
    sims: dict = {}
    for r in recs:
        if r["stage"].startswith("simulation") and r.get("netlist") == "extracted" and r["ok"]:
            sims[r["n"]] = sims.get(r["n"], 0.0) + r["wall_s"]
    ks = _slope([(n, t) for n, t in sims.items() if n >= 16])
    if pex:
        hi = max(pex)
        k = _slope([(n, t) for n, t in pex.items() if n >= 16])
        L.append(f"- Extraction (klayout-pex 2.5D RC) is the one stage that grows faster than the layout "
                 f"(k ≈ {k:.1f} for N ≥ 16; {pex[hi]:.0f} s at N={hi}) and it dominates the flow"
                 + (f"; simulating the extracted netlist grows as N^{ks:.1f} (its R and C count grows "
                    "with the straps)." if ks is not None else "."))
    if gen:
        hi = max(gen)
        L.append(f"- Array generation is the only in-process stage of weight ({gen[hi]:.1f} s at N={hi}) "
                 "and grows faster than N.  A profile at N=128 (2026-12-16): about 60 % of it is the "
                 "substrate contact fill (`Region.inside` in ixla/layout/draw.py contact_fill) and the "
                 "array plan is built twice per `write_array` (hbt_array and array_plan each run "
                 "best_plan): both are Ixla's to fix if it matters.")
    lna = {r["stage"]: r for r in recs if r["stage"].startswith("LNA") and r["ok"]}
    if lna:
        part = ", ".join(f"{k[4:]} {v['wall_s']:.0f} s" for k, v in lna.items() if not v["corner"])
        sim = sum(v["wall_s"] for v in recs if v["stage"].startswith("LNA benches") and v["ok"])
        L.append(f"- The LNA at N={next(iter(lna.values()))['n']}: {part}; benches over all corners "
                 f"{sim:.0f} s.  Its extraction alone is most of the LNA's sign-off time.")
    return L


def markdown(recs: list[dict], meta: dict) -> str:
    L = ["# Flow benchmark (generated by `make bench`)", "",
         f"Machine: {meta['cpus']} CPUs ({meta['machine']}), Python {meta['python']}; "
         f"run {meta['date']}, {meta['wall_s'] / 60:.1f} min in all.  Every stage ran alone, one "
         "after the other (ngspice decks of one stage run in parallel on all CPUs).", "",
         "*In-process* is wall time inside Ixla's Python process: Ixla's own code plus the kit's PCell "
         "code that KLayout runs in-process while a layout is generated.  *Tools* is the wall time "
         "of the subprocesses Ixla starts (the kit's DRC/LVS decks, ngspice, klayout-pex), measured "
         "around each `subprocess.run` (overlapping runs counted once).", "",
         "| stage | N | corner | wall (s) | tools (s) | in-process (s) | in-process share | CPU self / children (s) | result |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        share = r["own_wall_s"] / r["wall_s"] if r["wall_s"] else 0
        res = r.get("result") or r.get("error") or ""
        if r.get("netlist") == "extracted":
            res = "extracted netlist; " + res
        L.append(f"| {r['stage']} | {r['n'] or ''} | {r['corner'] or ''} | {r['wall_s']:.2f} | "
                 f"{r['tool_wall_s']:.2f} | {r['own_wall_s']:.2f} | {share:.0%} | "
                 f"{r['cpu_self_s']:.1f} / {r['cpu_children_s']:.1f} | {'' if r['ok'] else 'FAILED: '}{res} |")
    tot = sum(r["wall_s"] for r in recs)
    own = sum(r["own_wall_s"] for r in recs)
    tools: dict[str, float] = {}
    for r in recs:
        for k, v in r["tools"].items():
            tools[k] = tools.get(k, 0.0) + v
    L += ["", "## Where the time goes", "",
          f"Total {tot:.0f} s: in-process {own:.0f} s ({own / tot:.0%}), tools {tot - own:.0f} s "
          f"({(tot - own) / tot:.0%}); by tool (summed run time, parallel runs each counted): "
          + ", ".join(f"{k} {v:.0f} s" for k, v in sorted(tools.items(), key=lambda kv: -kv[1])) + ".", ""]
    L += ["## Growth with N (arrays)", "",
          "Exponent k of wall time ~ N^k by least squares over the N that finished (array area grows "
          "as N: k = 1 is growth as fast as the layout).", "",
          "| stage | " + " | ".join(f"N={n}" for n in meta["ns"]) + " | k (all N) | k (N ≥ 16) |",
          "|---|" + "---|" * (len(meta["ns"]) + 2)]
    stages = []
    for r in recs:
        if r["n"] in meta["ns"] and not r["stage"].startswith("LNA") and r["stage"] not in stages:
            stages.append(r["stage"])
    for st in stages:
        for nl in (("schematic", "extracted") if st.startswith("simulation") else (None,)):
            pts = {}
            for r in recs:
                if r["stage"] == st and r["ok"] and r.get("netlist") == nl:
                    pts.setdefault(r["n"], 0.0)
                    pts[r["n"]] += r["wall_s"]
            if not pts:
                continue
            label = st + (f", {nl}, all corners" if nl else "")
            cells = [f"{pts[n]:.2f}" if n in pts else "—" for n in meta["ns"]]
            k_all = _slope(pts.items())
            k_big = _slope([(n, t) for n, t in pts.items() if n >= 16])
            L.append(f"| {label} | " + " | ".join(cells) + f" | {'' if k_all is None else f'{k_all:.2f}'} | "
                     f"{'' if k_big is None else f'{k_big:.2f}'} |")
    L += _reading(recs, meta)
    fails = [r for r in recs if not r["ok"]]
    if fails:
        L += ["", "## Stages that did not finish", ""]
        L += [f"- {r['stage']} N={r['n']}{' ' + r['corner'] if r['corner'] else ''}: {r['error']}" for r in fails]
    return "\n".join(L) + "\n"


def hand_sections(md: Path) -> str:
    """The sections of an existing bench.md whose heading says it is written by hand (the CI and
    generator measurements): kept, in order, after the generated part."""
    if not md.is_file():
        return ""
    out, keep = [], False
    for line in md.read_text().splitlines(keepends=True):
        if line.startswith("## "):
            keep = "written by hand" in line
        if keep:
            out.append(line)
    return ("\n" + "".join(out)) if out else ""


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.bench", description=__doc__.split("\n")[0])
    ap.add_argument("--ns", default="4,16,64,128")
    ap.add_argument("--pex-timeout", type=float, default=900.0, help="seconds per extraction")
    ap.add_argument("--skip", default="", help="comma list of: char,drc,lvs,pex,sim,lna,arrays")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "bench.md")
    a = ap.parse_args(argv)
    ns = [int(x) for x in a.ns.split(",") if x]
    skip = {s for s in a.skip.split(",") if s}
    subprocess.run = _timed_run
    OUT.mkdir(parents=True, exist_ok=True)
    rec: list[dict] = []
    t0 = time.monotonic()
    try:
        if "char" not in skip:
            stage_char(rec)
        if "arrays" not in skip:
            stage_arrays(rec, ns, a.pex_timeout, skip)
        if "lna" not in skip:
            stage_lna(rec, a.pex_timeout, skip)
    finally:
        subprocess.run = _REAL_RUN
    meta = dict(cpus=len(os.sched_getaffinity(0)), machine=platform.machine(), python=platform.python_version(),
                date=time.strftime("%Y-%m-%d"), wall_s=time.monotonic() - t0, ns=ns)
    (OUT / "bench.json").write_text(json.dumps(dict(meta=meta, stages=rec), indent=1))
    a.out.write_text(markdown(rec, meta) + hand_sections(a.out))
    print(f"-> {a.out} ({OUT / 'bench.json'})")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.bench", main))
