"""Planted faults: proof that the checks can fail (issue 5).

Each fault is a plain function that writes a scratch copy under build/faults/<fault>/ (a
generator option or a netlist/layout transform of the reference, never an edit of sources)
and returns the paths of what it wrote.  Which check must catch each one:

    unit_count      Q1 with N/4 units (generator option n)           spec: noise-figure row
    mirror_ratio    bias mirror N2 twice N1's width (netlist edit)   spec row (benches) + LVS
                    (layout keeps the right mirror, CDL has the wrong one)
    size_step       N2 one manufacturing grid step (5 nm) wider in   LVS: a property error
                    the CDL only                                      naming N2's W
    emitter_cut     one Q1 unit's emitter vias removed (GDS edit)    LVS
    net_short       Metal4 bridge between the emitter ground's       LVS
                    (GNDRF, else GND) and the IN tracks
    net_open        the VCC track cut between two of its drops       LVS
    spacing_cut     a Metal4 stub one grid step (5 nm) closer to the  DRC: rule M4.b
                    next track than M4.b allows

The reference is the chosen design (ixla/blocks/lna/design.yaml, read through
ixla.blocks.lna.benches.design()), so the faults follow the design when it changes.

    python -m ixla.blocks.lna.faults [--jobs J]   -> builds every fault, runs the checks, prints what
                                          caught what; exit 1 if a fault went uncaught.
"""
from __future__ import annotations

import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import klayout.db as db

from ixla import BUILD
from ixla.check import table as spec_check
from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import netlist as nl
from ixla.check import spec as spec_mod

ROOT = BUILD / "faults"

# -- reference ---------------------------------------------------------------------------


def design_params() -> nl.LnaParams:
    """The chosen design's parameters (ixla/blocks/lna/design.yaml)."""
    return nl.LnaParams(**lb.design()["params"])


def _kw(p: nl.LnaParams) -> dict:
    return {k: v for k, v in asdict(p).items() if k not in ("n", "ic")}


def reference(root: Path | None = None) -> dict:
    """The un-faulted design: schematic SPICE + CDL, and its layout GDS with the layout CDL."""
    from ixla.blocks.lna import layout as lna
    root = Path(root or ROOT) / "reference"
    root.mkdir(parents=True, exist_ok=True)
    p = design_params()
    sp = nl.write(p.n, p.ic, outdir=root, **_kw(p))
    cell = lna.lna_layout(p.n, p.ic, **_kw(p))
    gds = root / f"{cell.name}.gds"
    cell.write(str(gds))
    cdl = root / f"{cell.name}_layout.cdl"
    cdl.write_text(lna.layout_cdl(p.n, p.ic, **_kw(p)))
    return dict(dir=root, spice=sp, cdl=cdl, gds=gds, cell=cell.name, params=p)


# -- netlist faults ----------------------------------------------------------------------


def unit_count(root: Path | None = None, divide: int = 4) -> dict:
    """The LNA generated with N/divide input units (every other design value unchanged)."""
    root = Path(root or ROOT) / "unit_count"
    p = design_params()
    n = max(1, p.n // divide)
    fp = nl.LnaParams(**dict(asdict(p), n=n))
    sp = nl.write(n, p.ic, outdir=root, **_kw(fp))
    return dict(dir=root, spice=sp, cell=nl.cell_name(n), params=fp, n_design=p.n, n=n)


def _scale_param(line: str, key: str, factor: float) -> str:
    def rep(m):
        v = float(m.group(2)) * factor
        return f"{m.group(1)}{nl._um(v * 1e-6)}"
    out, k = re.subn(rf"(\b{key}=)([0-9.]+)u\b", rep, line)
    if k != 1:
        raise ValueError(f"no {key}=..u in: {line}")
    return out


def mirror_ratio(ref: dict, root: Path | None = None, factor: float = 2.0) -> dict:
    """Bias mirror mis-sized: N2 (the output side) `factor` times as wide as in the design, in
    scratch copies of the reference SPICE and CDL (a netlist transform)."""
    root = Path(root or ROOT) / "mirror_ratio"
    root.mkdir(parents=True, exist_ok=True)
    out = {}
    for kind, src, pat in (("spice", ref["spice"], r"^XNN2\s"), ("cdl", ref["cdl"], r"^MN2\s")):
        lines = Path(src).read_text().splitlines()
        hits = [i for i, l in enumerate(lines) if re.match(pat, l)]
        if len(hits) != 1:
            raise ValueError(f"{src}: expected one N2 line, found {len(hits)}")
        lines[hits[0]] = _scale_param(lines[hits[0]], "w", factor)
        dst = root / Path(src).name
        dst.write_text("\n".join(lines) + "\n")
        out[kind] = dst
        out[kind + "_line"] = lines[hits[0]]
    return dict(dir=root, cell=ref["cell"], params=ref["params"], factor=factor, **out)


def size_step(ref: dict, root: Path | None = None, device: str = "MN2") -> dict:
    """The CDL's `device` one manufacturing grid step wider (w + 5 nm; the layout unchanged): the
    smallest size error a drawing can have, which LVS must still report as a property error
    naming the device."""
    from ixla.layout import tech
    root = Path(root or ROOT) / "size_step"
    root.mkdir(parents=True, exist_ok=True)
    lines = Path(ref["cdl"]).read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if l.split()[:1] == [device]]
    if len(hits) != 1:
        raise ValueError(f"{ref['cdl']}: expected one {device} line, found {len(hits)}")
    step = tech.grid()
    m = re.search(r"\bw=([0-9.]+)u\b", lines[hits[0]])
    w = float(m.group(1))
    lines[hits[0]] = lines[hits[0]].replace(m.group(0), f"w={nl._um((w + step) * 1e-6)}")
    dst = root / Path(ref["cdl"]).name
    dst.write_text("\n".join(lines) + "\n")
    return dict(dir=root, cdl=dst, cdl_line=lines[hits[0]], device=device[1:], w_um=w, step_um=step)


# -- layout faults (klayout.db transforms of a copy of the reference GDS) -----------------


def _li(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    from ixla.layout import tech
    return ly.layer(*tech.layer(name, purpose))


def _load(gds: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _save(ly: db.Layout, ref: dict, root: Path, fault: str) -> dict:
    d = Path(root or ROOT) / fault
    d.mkdir(parents=True, exist_ok=True)
    gds = d / Path(ref["gds"]).name
    ly.write(str(gds))
    shutil.copy(ref["cdl"], d / Path(ref["cdl"]).name)
    return dict(dir=d, gds=gds, cdl=d / Path(ref["cdl"]).name, cell=ref["cell"])


def tracks(ly: db.Layout, top: db.Cell) -> dict:
    """{net: Box} of the LNA's labelled Metal4 net tracks (the pins IN, OUT, VCC, GND, IREF):
    the top-level Metal4 box under each Metal4 label."""
    m4, t4 = _li(ly, "Metal4"), _li(ly, "Metal4", "text")
    boxes = [s.box for s in top.shapes(m4).each() if s.is_box()]
    out = {}
    for s in top.shapes(t4).each():
        if s.is_text():
            pt = s.text.trans.disp
            hit = [b for b in boxes if b.contains(db.Point(pt.x, pt.y))]
            if hit:
                b = max(hit, key=lambda b: b.width())
                if s.text.string in PIN_ON_BUS:    # a pin plate off the tracks (IN on Q1's
                    b = _track_below(ly, top, b, boxes) or b    # base bus): its net's track
                out[s.text.string] = b
    return out


from ixla.blocks.lna.layout import PIN_ON_BUS# noqa: E402


def _track_below(ly, top, plate, boxes):
    """The widest Metal4 track joined to a Metal4 pin plate through the top-level Metal3 under
    it (the plate's Metal3 and its drop to the track are one shape once merged)."""
    m3 = db.Region(top.shapes(_li(ly, "Metal3"))).merged()
    joined = db.Region([p for p in m3.each() if p.bbox().overlaps(plate)])
    vias = db.Region(top.shapes(_li(ly, "Via3"))).inside(joined) - db.Region(plate)
    cand = [b for b in boxes if b != plate and b.width() >= 4 * b.height()
            and not vias.interacting(db.Region(b)).is_empty()]
    return max(cand, key=lambda b: b.width()) if cand else None


def emitter_cut(ref: dict, root: Path | None = None) -> dict:
    """One unit of the input array Q1 (cell hbt_array_n<N>) loses its emitter Via2 cuts: that
    unit's emitter floats (a cut emitter strap)."""
    ly = _load(ref["gds"])
    name = f"hbt_array_n{ref['params'].n}"
    cell = ly.cell(name)
    if cell is None:
        raise ValueError(f"{ref['gds']}: no cell {name}")
    v2 = _li(ly, "Via2")
    reg = db.Region(cell.shapes(v2))
    groups = list((reg.sized(300)).merged().each())        # one cluster per unit's emitter pad
    if len(groups) != ref["params"].n:
        raise ValueError(f"{name}: {len(groups)} emitter via clusters, expected {ref['params'].n}")
    g = min(groups, key=lambda p: (p.bbox().bottom, p.bbox().left))
    gone = [s for s in cell.shapes(v2).each() if g.bbox().contains(s.bbox().center())]
    for s in gone:
        cell.shapes(v2).erase(s)
    out = _save(ly, ref, root, "emitter_cut")
    out["removed_vias"] = len(gone)
    out["unit_at_um"] = (g.bbox().center().x / 1000, g.bbox().center().y / 1000)
    return out


def _ground(t: dict, a: str | None) -> str:
    """Net a, or by default the ground whose track runs beside IN's: the input array's emitter
    ground (GNDRF where the cell splits its grounds, else GND)."""
    return a or ("GNDRF" if "GNDRF" in t else "GND")


def net_short(ref: dict, root: Path | None = None, a: str | None = None, b: str = "IN") -> dict:
    """A 1 µm Metal4 bridge between the tracks of nets a (default: the emitter ground) and b
    where both run."""
    ly = _load(ref["gds"])
    top = ly.cell(ref["cell"])
    t = tracks(ly, top)
    a = _ground(t, a)
    ta, tb = t[a], t[b]
    x0, x1 = max(ta.left, tb.left), min(ta.right, tb.right)
    if x1 - x0 < 1000:
        raise ValueError(f"tracks {a} and {b} do not run side by side")
    xc = (x0 + x1) // 2 // 10 * 10
    lo, hi = sorted([ta, tb], key=lambda bx: bx.bottom)
    bridge = db.Box(xc - 500, lo.top - 100, xc + 500, hi.bottom + 100)
    top.shapes(_li(ly, "Metal4")).insert(bridge)
    out = _save(ly, ref, root, "net_short")
    out.update(nets=(a, b), bridge_um=tuple(v / 1000 for v in (bridge.left, bridge.bottom, bridge.right, bridge.top)))
    return out


def net_open(ref: dict, root: Path | None = None, net: str = "VCC") -> dict:
    """The Metal4 track of `net` cut (a 1 µm gap) between its first two drops, so the devices
    on either side are no longer joined."""
    ly = _load(ref["gds"])
    top = ly.cell(ref["cell"])
    m4 = _li(ly, "Metal4")
    tr = tracks(ly, top)[net]
    xs = []                                  # x ranges of the vias that land on this track
    for v in ("Via3", "Via4"):
        r = db.Region(top.shapes(_li(ly, v))) & db.Region(tr)
        xs += [(p.bbox().left, p.bbox().right) for p in r.sized(200).merged().each()]
    xs.sort()
    if len(xs) < 2:
        raise ValueError(f"track {net} has fewer than two drops")
    gap_mid = (xs[0][1] + xs[1][0]) // 2 // 10 * 10
    if xs[1][0] - xs[0][1] < 1400:
        raise ValueError(f"track {net}: no room for a cut between its first drops")
    cut = db.Box(gap_mid - 500, tr.bottom, gap_mid + 500, tr.top)
    reg = db.Region(top.shapes(m4)) - db.Region(cut)
    top.shapes(m4).clear()
    top.shapes(m4).insert(reg)
    out = _save(ly, ref, root, "net_open")
    out.update(net=net, cut_um=tuple(v / 1000 for v in (cut.left, cut.bottom, cut.right, cut.top)))
    return out


def spacing_cut(ref: dict, root: Path | None = None, a: str | None = None, b: str = "IN") -> dict:
    """A 1 µm wide Metal4 stub grown out of track a towards track b until the gap between them
    is one manufacturing grid step (5 nm) below the kit's minimum Metal4 space (rule M4.b, 0.21 µm).
    The stub's facing edge is 1 µm long, so the wide-line rule M4.e (0.24 µm beyond a 1 µm
    parallel run) does not apply: M4.b alone must catch it."""
    from ixla.layout import tech
    ly = _load(ref["gds"])
    top = ly.cell(ref["cell"])
    t = tracks(ly, top)
    a = _ground(t, a)
    ta, tb = t[a], t[b]
    x0, x1 = max(ta.left, tb.left), min(ta.right, tb.right)
    xc = (x0 + x1) // 2 // 10 * 10 + 3000
    gap = tech.to_dbu(tech.rule("Mn_b")) - tech.to_dbu(tech.grid())
    if ta.top <= tb.bottom:
        stub = db.Box(xc - 500, ta.top - 100, xc + 500, tb.bottom - gap)
    else:
        stub = db.Box(xc - 500, tb.top + gap, xc + 500, ta.bottom + 100)
    top.shapes(_li(ly, "Metal4")).insert(stub)
    out = _save(ly, ref, root, "spacing_cut")
    out.update(gap_um=gap / 1000, min_space_um=tech.rule("Mn_b"), rule="M4.b", nets=(a, b))
    return out


# -- checks ------------------------------------------------------------------------------

def run_benches(netlist: Path, cell: str, params: nl.LnaParams, corners: list[str], tag: str,
                form: str = "short") -> dict:
    """The LNA benches that hold the electrical rows (S-parameters in band and wide, noise,
    operating point; no P1dB sweep, no Monte Carlo) on `netlist`: {corner: {figure: value}}."""
    return lb.characterize(Path(netlist), cell, view=f"fault_{tag}", form=form, corners=corners,
                           params=params, write_json=False,
                           benches=("sp_band", "sp_wide", "noise", "op"), tag=f"fault_{tag}")


def spec_rows(figures: dict) -> list[dict]:
    """The spec checker (ixla.check.table.evaluate over spec/lna.yaml) on the rows whose figure the
    benches measured, for the corners that were run (schematic view)."""
    spec = spec_mod.load("lna")
    measured = {k for f in figures.values() for k in f}
    rows = spec_check.evaluate(spec, {"schematic": figures})
    want = {r["id"] for r in spec["rows"] if r["measure"] in measured}
    return [r for r in rows if r["view"] == "schematic" and r["row"] in want and r["corner"] in figures]


def _v(x) -> str:
    return "missing" if x is None else f"{x:.4g}"


def failed(rows: list[dict]) -> list[str]:
    return [f"{r['row']} {r['corner']}: {_v(r['value'])} {r['unit']} vs "
            f"{'>=' if r['kind'] == 'min' else '<='}{r['limit']:g}" for r in rows if not r["pass"]]


def row_result(rows: list[dict], row: str, corner: str) -> dict:
    return next(r for r in rows if r["row"] == row and r["corner"] == corner)


# -- everything at once ------------------------------------------------------------------


def build_all(root: Path | None = None) -> dict:
    """The reference and every fault's scratch copy (cheap: about two seconds)."""
    root = Path(root or ROOT)
    ref = reference(root)
    return dict(reference=ref, unit_count=unit_count(root), mirror_ratio=mirror_ratio(ref, root),
                size_step=size_step(ref, root), emitter_cut=emitter_cut(ref, root), net_short=net_short(ref, root),
                net_open=net_open(ref, root), spacing_cut=spacing_cut(ref, root))


def run_all(root: Path | None = None, corners: tuple = ("typ",), jobs: int = 2) -> dict:
    """Build every fault and run the check that must catch it, plus the same check on the
    reference.  Kit jobs run `jobs` at a time beside the (already parallel) ngspice runs."""
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    root = Path(root or ROOT)
    t0 = time.time()
    f = build_all(root)
    ref = f["reference"]
    runs = root / "runs"
    kit = {
        "drc_reference": lambda: run_drc(ref["gds"], ref["cell"], runs / "drc_reference"),
        "drc_spacing_cut": lambda: run_drc(f["spacing_cut"]["gds"], ref["cell"], runs / "drc_spacing_cut"),
        "lvs_reference": lambda: run_lvs(ref["gds"], ref["cdl"], ref["cell"], runs / "lvs_reference"),
        "lvs_mirror_ratio": lambda: run_lvs(ref["gds"], f["mirror_ratio"]["cdl"], ref["cell"],
                                            runs / "lvs_mirror_ratio"),
        "lvs_size_step": lambda: run_lvs(ref["gds"], f["size_step"]["cdl"], ref["cell"], runs / "lvs_size_step"),
    }
    for k in ("emitter_cut", "net_short", "net_open"):
        kit[f"lvs_{k}"] = (lambda k=k: run_lvs(f[k]["gds"], f[k]["cdl"], ref["cell"], runs / f"lvs_{k}"))
    sims = {
        "sim_reference": lambda: run_benches(ref["spice"], ref["cell"], ref["params"], list(corners), "reference"),
        "sim_unit_count": lambda: run_benches(f["unit_count"]["spice"], f["unit_count"]["cell"],
                                              f["unit_count"]["params"], list(corners), "unit_count"),
        "sim_mirror_ratio": lambda: run_benches(f["mirror_ratio"]["spice"], ref["cell"], ref["params"],
                                                list(corners), "mirror_ratio"),
    }
    res = {}
    with ThreadPoolExecutor(max_workers=jobs) as kx, ThreadPoolExecutor(max_workers=1) as sx:
        futs = {k: kx.submit(fn) for k, fn in kit.items()}
        futs.update({k: sx.submit(fn) for k, fn in sims.items()})
        for k, fu in futs.items():
            res[k] = fu.result()
    for k in list(res):
        if k.startswith("sim_"):
            res[k.replace("sim_", "spec_")] = spec_rows(res[k])
    res["faults"] = f
    res["seconds"] = time.time() - t0
    return res


def report(res: dict) -> tuple[str, bool]:
    """Lines saying what caught each fault (and that the reference passed the same check)."""
    lines, ok = [], True

    def say(fault, caught, ref_ok, detail):
        nonlocal ok
        ok &= caught and ref_ok
        lines.append(f"{fault:<14} {'CAUGHT' if caught else 'MISSED'}  (reference "
                     f"{'passes' if ref_ok else 'FAILS'} the same check)  {detail}")
    nf_ref = [r for r in res["spec_reference"] if r["row"] in ("nf_typ", "nf_all")]
    nf_bad = [r for r in res["spec_unit_count"] if r["row"] in ("nf_typ", "nf_all")]
    say("unit_count", any(not r["pass"] for r in nf_bad), all(r["pass"] for r in nf_ref),
        "; ".join(failed(res["spec_unit_count"])))
    say("mirror_ratio", bool(failed(res["spec_mirror_ratio"])), not failed(res["spec_reference"]),
        "spec: " + "; ".join(failed(res["spec_mirror_ratio"])))
    say("mirror_ratio", not res["lvs_mirror_ratio"].passed, res["lvs_reference"].passed,
        res["lvs_mirror_ratio"].summary())
    st = res["lvs_size_step"]
    say("size_step", not st.passed and any(d["device"] == res["faults"]["size_step"]["device"] and d["differ"]
                                           for d in st.devices), res["lvs_reference"].passed, st.summary())
    for k in ("emitter_cut", "net_short", "net_open"):
        say(k, not res[f"lvs_{k}"].passed, res["lvs_reference"].passed, res[f"lvs_{k}"].summary())
    say("spacing_cut", not res["drc_spacing_cut"].passed, res["drc_reference"].passed,
        res["drc_spacing_cut"].summary())
    lines.append(f"{res['seconds']:.0f} s wall")
    return "\n".join(lines), ok


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.faults", description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2, help="kit DRC/LVS runs at a time")
    ap.add_argument("--corners", default="typ", help="comma-separated corners for the benches")
    a = ap.parse_args(argv)
    res = run_all(corners=tuple(a.corners.split(",")), jobs=a.jobs)
    text, ok = report(res)
    print(text)
    summary = {k: (v.summary() if hasattr(v, "summary") else v) for k, v in res.items()
               if k.startswith(("lvs_", "drc_", "spec_", "sim_"))}
    (ROOT / "report.json").write_text(json.dumps(summary, indent=1, default=str))
    print(f"-> {ROOT / 'report.json'}")
    return 0 if ok else 1


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.lna.faults", main))
