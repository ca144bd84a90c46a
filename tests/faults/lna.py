"""DELIBERATE TEST BUG: the planted faults of the LNAs (lna_n64, the chosen design, and the generated
chip lna_2g4_n48) and of the poly-resistor leaf rppd_w1_l5, each written as a damaged copy in the
calling test's own folder, with the check that must catch it.

    unit_count     the cell regenerated with N/4 input units            spec row nf_typ (typ)
    mirror_ratio   bias mirror N2 twice N1's width, in copies of the    spec row supply_current
                   schematic SPICE and the layout CDL                   (typ) and LVS
    emitter_cut    one Q1 unit's emitter Via2 cuts removed              LVS
    net_short      a 1 um Metal4 bridge between the emitter ground's    LVS
                   track (GNDRF, or GND) and IN's
    net_open       the VCC track cut (1 um) between its first drops     LVS
    spacing_cut    a Metal4 stub one grid step (5 nm) inside M4.b       DRC, rule M4.b alone
                   from IN's track
    size_step      one device's W or L (HBT le or we, resistor and MIM  LVS alone: that device
                   w or l) one grid step off in a copy of the layout    and parameter, nothing
                   CDL (tests/faults/common.py size_step)               else (a MIM: its area
                                                                        and perimeter, which
                                                                        the deck compares)
    port_swap      two ports exchanged in the .SUBCKT line of a copy    LVS (interface) alone
                   of the layout CDL

The damaged CDL and SPICE copies start with the banner line (`* DELIBERATE TEST BUG: ...`); a
damaged GDS cannot carry one (GDS has no comments): the banner's words are its library name
(DELIBERATE_TEST_BUG), it lies in a folder named after its fault, and the LVS runs on it compare it with the clean layout CDL, never a copy.  FAULTS and
SIZE_STEPS list every fault planted here (docs/faults.md reads them).
"""
from __future__ import annotations

import re
import shutil
from dataclasses import asdict
from pathlib import Path

import klayout.db as db

from . import common as fc

N64, G4, RPPD = "lna_n64", "lna_2g4_n48", "rppd_w1_l5"
BLOCK = {N64: "lna", G4: "lna_2g4"}          # the spec block (spec/<block>.yaml) of each LNA cell
T = "tests/test_faults_lna.py::"

# one entry per size step (item 3): device (its CDL element name), kind, parameter, sign
SIZE_STEPS = [
    dict(cell=N64, device="MN2", kind="mos", param="w", sign=+1),
    dict(cell=N64, device="QQREF_0", kind="hbt", param="le", sign=-1),
    dict(cell=N64, device="CCOUT", kind="mim", param="w", sign=-1),
    dict(cell=N64, device="CCF", kind="mim", param="l", sign=-1),
    dict(cell=N64, device="RRF", kind="res", param="l", sign=+1),
    dict(cell=G4, device="QQR1_0", kind="hbt", param="we", sign=+1),
    dict(cell=G4, device="CCD", kind="mim", param="w", sign=+1),
    dict(cell=G4, device="CCB", kind="mim", param="l", sign=+1),
    dict(cell=G4, device="RRC", kind="res", param="w", sign=-1),
    dict(cell=RPPD, device="R1", kind="res", param="w", sign=+1),
]
PORT_SWAPS = {N64: ("GNDRF", "GNDB"), G4: ("IN", "OUT")}
# the public functions here that damage nothing (names, copies of the clean layout, readings)
READERS = ("step_id", "tracks", "copy_layout", "spec_rows", "failed", "row")


def step_id(s: dict) -> str:
    return f"{s['cell']}-{s['device']}-{s['param']}{'+' if s['sign'] > 0 else '-'}1"


def _fault(cell, fault, damage, check, test):
    return dict(cell=cell, fault=fault, damage=damage, check=check, test=T + test if "::" not in test else test)


FAULTS = [f for cell in (N64, G4) for f in (
    _fault(cell, "unit_count", "the cell regenerated with N/4 input units (schematic SPICE)", "spec row nf_typ (typ)",
           "test_unit_count_fails_noise_figure"),
    _fault(cell, "mirror_ratio", "bias mirror N2 at twice N1's width (schematic SPICE copy)",
           "spec row supply_current (typ)", "test_mirror_ratio_fails_a_spec_row"),
    _fault(cell, "mirror_ratio", "bias mirror N2 at twice N1's width (layout CDL copy)", "LVS",
           "test_mirror_ratio_fails_lvs"),
    _fault(cell, "emitter_cut", "one Q1 unit's emitter Via2 cuts removed (GDS copy)", "LVS",
           "test_emitter_cut_fails_lvs"),
    _fault(cell, "net_short", "Metal4 bridge between the emitter ground's track and IN's (GDS copy)", "LVS",
           "test_net_short_fails_lvs"),
    _fault(cell, "net_open", "VCC's Metal4 track cut between its first two drops (GDS copy)", "LVS",
           "test_net_open_fails_lvs"),
    _fault(cell, "spacing_cut", "Metal4 stub 5 nm inside M4.b from IN's track (GDS copy)", "DRC M4.b",
           "test_spacing_cut_fails_drc_m4b_alone"),
    _fault(cell, "port_swap", f"ports {' and '.join(PORT_SWAPS[cell])} swapped in the .SUBCKT line (layout CDL copy)",
           "LVS (interface)", "test_port_swap_fails_lvs_alone"),
)] + [
    _fault(s["cell"], f"size_step_{s['device']}_{s['param']}",
           f"{s['device']} {s['param']} one grid step {'wider' if s['sign'] > 0 else 'narrower'} (CDL copy)",
           "LVS (the MIM's area and perimeter: the deck compares no w, l)" if s["kind"] == "mim" else "LVS",
           "tests/test_leaf_cells.py::test_lvs_catches_one_grid_step" if s["cell"] == RPPD
           else T + "test_size_step_fails_lvs_alone")
    for s in SIZE_STEPS]


# -- the damages ---------------------------------------------------------------------------


def size_step(cdl: Path, dst_dir: Path, cell: str, device: str, param: str, sign: int) -> tuple[Path, dict]:
    """DELIBERATE TEST BUG: `device`'s `param` one manufacturing grid step (5 nm) wider (+1) or
    narrower (-1) in a copy of the CDL `cdl` under dst_dir (the layout unchanged); LVS must
    catch it, naming that device and parameter and nothing else.  Returns (copy, record)."""
    text, rec = fc.size_step(Path(cdl).read_text(), device, param, sign)
    what = f"{device} {param} {rec['old']:g} -> {rec['new']:g} um (one grid step) in {cell}"
    return fc.write_damaged(Path(dst_dir) / Path(cdl).name, text, what, "LVS"), rec


def port_swap(cdl: Path, dst_dir: Path, cell: str, a: str, b: str) -> Path:
    """DELIBERATE TEST BUG: ports a and b exchanged in the .SUBCKT line of a copy of the CDL
    `cdl` under dst_dir; LVS's interface check must catch it (the kit's deck pairs pins by name)."""
    return fc.write_damaged(Path(dst_dir) / Path(cdl).name, fc.swap_ports(Path(cdl).read_text(), cell, a, b),
                            f"ports {a} and {b} swapped in the .SUBCKT line of {cell}", "LVS (interface)")


def unit_count(ref: dict, root: Path, chip=None, divide: int = 4) -> dict:
    """DELIBERATE TEST BUG: the LNA regenerated with N/divide input units, every other design
    value unchanged (the schematic SPICE and CDL, under root/unit_count); the noise-figure row
    (nf_typ) must catch it."""
    from ixla.blocks.lna import netlist as nl
    p = ref["params"]
    n = max(1, p.n // divide)
    fp = nl.LnaParams(**dict(asdict(p), n=n))
    kw = {k: v for k, v in asdict(fp).items() if k not in ("n", "ic")}
    block = chip.block if chip is not None and chip.block != "lna" else "lna"
    d = Path(root) / "unit_count"
    sp = nl.write(n, p.ic, outdir=d, block=block, **kw)
    what = f"{nl.cell_name(n, block)}: {ref['cell']} regenerated with {n} input units instead of {p.n}"
    for f in (sp, sp.with_suffix(".cdl")):
        fc.write_damaged(f, f.read_text(), what, "spec row nf_typ")
    return dict(dir=d, spice=sp, cell=nl.cell_name(n, block), params=fp, n_design=p.n, n=n)


def _scale_param(line: str, key: str, factor: float) -> str:
    from ixla.blocks.lna.netlist import _um

    def rep(m):
        return f"{m.group(1)}{_um(float(m.group(2)) * factor * 1e-6)}"
    out, k = re.subn(rf"(\b{key}=)([0-9.]+)u\b", rep, line)
    if k != 1:
        raise ValueError(f"no {key}=..u in: {line}")
    return out


def mirror_ratio(ref: dict, root: Path, factor: float = 2.0) -> dict:
    """DELIBERATE TEST BUG: the bias mirror mis-sized: N2 (the output side) `factor` times as wide
    as N1, in copies of the schematic SPICE (the benches' input: the supply-current row must catch
    it) and of the layout CDL (the layout keeps the right mirror: LVS must catch it)."""
    d = Path(root) / "mirror_ratio"
    out = {}
    for kind, src, pat, check in (("spice", ref["spice"], r"^XNN2\s", "spec row supply_current"),
                                  ("cdl", ref["cdl"], r"^MN2\s", "LVS")):
        lines = Path(src).read_text().splitlines()
        hits = [i for i, l in enumerate(lines) if re.match(pat, l)]
        if len(hits) != 1:
            raise ValueError(f"{src}: expected one N2 line, found {len(hits)}")
        lines[hits[0]] = _scale_param(lines[hits[0]], "w", factor)
        out[kind] = fc.write_damaged(d / Path(src).name, "\n".join(lines) + "\n",
                                     f"bias mirror N2 {factor:g} x N1's width in {ref['cell']}", check)
        out[kind + "_line"] = lines[hits[0]]
    return dict(dir=d, factor=factor, **out)


# layout damages: klayout.db transforms of a copy of the clean GDS (no banner: GDS has no comments)

def _li(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    from ixla.layout import tech
    return ly.layer(*tech.layer(name, purpose))


def _load(gds: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _save(ly: db.Layout, ref: dict, root: Path, fault: str) -> dict:
    d = Path(root) / fault
    d.mkdir(parents=True, exist_ok=True)
    return dict(dir=d, gds=fc.save_gds(ly, d / Path(ref["gds"]).name))


def tracks(ly: db.Layout, top: db.Cell) -> dict:
    """{net: Box} of the LNA's labelled Metal4 net tracks: the top-level Metal4 box under each
    Metal4 label (for a pin plate off the tracks, PIN_ON_BUS: its net's track)."""
    from ixla.blocks.lna.layout import PIN_ON_BUS
    m4, t4 = _li(ly, "Metal4"), _li(ly, "Metal4", "text")
    boxes = [s.box for s in top.shapes(m4).each() if s.is_box()]
    out = {}
    for s in top.shapes(t4).each():
        if s.is_text():
            pt = s.text.trans.disp
            hit = [b for b in boxes if b.contains(db.Point(pt.x, pt.y))]
            if hit:
                b = max(hit, key=lambda b: b.width())
                if s.text.string in PIN_ON_BUS:
                    b = _track_below(ly, top, b, boxes) or b
                out[s.text.string] = b
    return out


def _track_below(ly, top, plate, boxes):
    """The widest Metal4 track joined to a Metal4 pin plate through the top-level Metal3 under
    it (the plate's Metal3 and its drop to the track are one shape once merged)."""
    m3 = db.Region(top.shapes(_li(ly, "Metal3"))).merged()
    joined = db.Region([p for p in m3.each() if p.bbox().overlaps(plate)])
    vias = db.Region(top.shapes(_li(ly, "Via3"))).inside(joined) - db.Region(plate)
    cand = [b for b in boxes if b != plate and b.width() >= 4 * b.height()
            and not vias.interacting(db.Region(b)).is_empty()]
    return max(cand, key=lambda b: b.width()) if cand else None


def _ground(t: dict) -> str:
    """The input array's emitter ground, whose track runs beside IN's: GNDRF with split grounds,
    else GND."""
    return "GNDRF" if "GNDRF" in t else "GND"


def emitter_cut(ref: dict, root: Path) -> dict:
    """DELIBERATE TEST BUG: one unit of the input array Q1 (cell hbt_array_n<N>) loses its emitter
    Via2 cuts, so that unit's emitter floats (a cut emitter strap); LVS must catch it."""
    ly = _load(ref["gds"])
    n = ref["params"].n
    cell = ly.cell(f"hbt_array_n{n}")
    if cell is None:
        raise ValueError(f"{ref['gds']}: no cell hbt_array_n{n}")
    v2 = _li(ly, "Via2")
    groups = list(db.Region(cell.shapes(v2)).sized(300).merged().each())    # one cluster per unit's emitter
    if len(groups) != n:
        raise ValueError(f"hbt_array_n{n}: {len(groups)} emitter via clusters, expected {n}")
    g = min(groups, key=lambda p: (p.bbox().bottom, p.bbox().left))
    gone = [s for s in cell.shapes(v2).each() if g.bbox().contains(s.bbox().center())]
    for s in gone:
        cell.shapes(v2).erase(s)
    out = _save(ly, ref, root, "emitter_cut")
    out.update(removed_vias=len(gone), unit_at_um=(g.bbox().center().x / 1000, g.bbox().center().y / 1000))
    return out


def net_short(ref: dict, root: Path) -> dict:
    """DELIBERATE TEST BUG: a 1 um Metal4 bridge between the tracks of the emitter ground (GNDRF,
    or GND) and IN where both run; LVS must catch it."""
    ly = _load(ref["gds"])
    top = ly.cell(ref["cell"])
    t = tracks(ly, top)
    a, b = _ground(t), "IN"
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


def net_open(ref: dict, root: Path, net: str = "VCC") -> dict:
    """DELIBERATE TEST BUG: the Metal4 track of `net` cut (a 1 um gap) between its first two
    drops, so the devices on either side are no longer joined; LVS must catch it."""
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
    if xs[1][0] - xs[0][1] < 1400:
        raise ValueError(f"track {net}: no room for a cut between its first drops")
    mid = (xs[0][1] + xs[1][0]) // 2 // 10 * 10
    cut = db.Box(mid - 500, tr.bottom, mid + 500, tr.top)
    reg = db.Region(top.shapes(m4)) - db.Region(cut)
    top.shapes(m4).clear()
    top.shapes(m4).insert(reg)
    out = _save(ly, ref, root, "net_open")
    out.update(net=net, cut_um=tuple(v / 1000 for v in (cut.left, cut.bottom, cut.right, cut.top)))
    return out


def spacing_cut(ref: dict, root: Path) -> dict:
    """DELIBERATE TEST BUG: a 1 um wide Metal4 stub grown out of the emitter ground's track towards
    IN's until the gap is one grid step (5 nm) below the kit's minimum Metal4 space (M4.b, 0.21 um);
    its facing edge is 1 um long, so the wide-line rule M4.e does not apply: DRC must catch it
    with M4.b alone."""
    from ixla.layout import tech
    ly = _load(ref["gds"])
    top = ly.cell(ref["cell"])
    t = tracks(ly, top)
    a = _ground(t)
    ta, tb = t[a], t["IN"]
    x0, x1 = max(ta.left, tb.left), min(ta.right, tb.right)
    xc = (x0 + x1) // 2 // 10 * 10 + 3000
    gap = tech.to_dbu(tech.rule("Mn_b")) - tech.to_dbu(tech.grid())
    if ta.top <= tb.bottom:
        stub = db.Box(xc - 500, ta.top - 100, xc + 500, tb.bottom - gap)
    else:
        stub = db.Box(xc - 500, tb.top + gap, xc + 500, ta.bottom + 100)
    top.shapes(_li(ly, "Metal4")).insert(stub)
    out = _save(ly, ref, root, "spacing_cut")
    out.update(gap_um=gap / 1000, min_space_um=tech.rule("Mn_b"), rule="M4.b", nets=(a, "IN"))
    return out


def copy_layout(ref: dict, dst_dir: Path) -> Path:
    """The clean GDS copied beside a damaged CDL (the fault's folder holds what LVS compared)."""
    dst = Path(dst_dir) / Path(ref["gds"]).name
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ref["gds"], dst)
    return dst


# -- readings ------------------------------------------------------------------------------



def spec_rows(figures: dict, block: str) -> list[dict]:
    """The spec checker (ixla.check.table.evaluate over spec/<block>.yaml) on the rows whose figure
    the benches measured, at the corners that ran (schematic view)."""
    from ixla.check import spec as spec_mod
    from ixla.check.table import evaluate
    spec = spec_mod.load(block)
    measured = {k for f in figures.values() for k in f}
    want = {r["id"] for r in spec["rows"] if r["measure"] in measured}
    return [r for r in evaluate(spec, {"schematic": figures})
            if r["view"] == "schematic" and r["row"] in want and r["corner"] in figures]


def failed(rows: list[dict]) -> list[str]:
    return [f"{r['row']} {r['corner']}: {'missing' if r['value'] is None else format(r['value'], '.4g')} {r['unit']} "
            f"vs {'>=' if r['kind'] == 'min' else '<='}{r['limit']:g}" for r in rows if not r["pass"]]


def row(rows: list[dict], rid: str, corner: str = "typ") -> dict:
    return next(r for r in rows if r["row"] == rid and r["corner"] == corner)
