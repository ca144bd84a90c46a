"""Extracted view of the flash converter's slice array (issue 13 step 3; docs/adc_converter.md,
"Extracted view").

The slice array (both reference ladders and the 2^B - 1 comparators, what adc_benches' static,
sine and input-capacitance benches simulate) is built from
  * the comparator leaf adc_comp_* (GDS of ixla.blocks.adc.comparator_layout, `make adc-comp`),
    RC-extracted by kpex 2.5D RC (ixla.signoff.pex, as the LNA), internal nets named from kpex's
    LVS cross reference (ixla.blocks.lna.signoff.lvs_net_names), then reduced
    (ixla.signoff.reduce, TICER);
  * the converter's ladder (C.ladder_params(b): the slice pitch, not ladder.yaml's leaf), drawn by
    ixla.blocks.adc.ladder into build/adc/pex/cells and extracted the same way;
  * the column wiring that the leaf extractions cannot see, by hand from the geometry of
    converter_layout.core_cell and the kit's sheet resistance (libs.tech/parasitics/itf) and
    kpex's area/perimeter capacitance table (klayout-pex's ihp-sg13g2 tech):
      - the Metal5 reference lines (0.2 um x ~1150 um) to the ladders' bottom ends and the via
        stacks and travellers at both ends  -> wrapper subckt of the ladder (R, C to ground);
      - the tap jogs ladder A tap -> comparator VRP (Metal2/Via2/Metal3) and ladder B tap ->
        comparator VRN (Via2/Via3 stack, Metal4 over ladder A, Via3, Metal3) -> wrapper subckt
        of the comparator (mean over the slices; even/odd rows differ by their mirroring).
    The column's Metal4 rails VIP, VIN and CLK (0.4 um, through every slice) are computed here too
    (column_timing: clock skew and input-line delay per slice) but are NOT in the transistor
    benches: those give every slice its own input source and one ideal clock node.

    python -m ixla.blocks.adc.pex extract [--b 6]   leaf extractions, reductions, slice netlist
    python -m ixla.blocks.adc.pex validate          reduced vs full vs schematic comparator (typ)
    python -m ixla.blocks.adc.pex sim [corner ...]  adc_benches.characterize(view='pex')
    python -m ixla.blocks.adc.pex taps | timing     tap error at typ, column timing
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import converter as C

WORK = BUILD / "adc" / "pex"
CELLS = BUILD / "cells"
NSEG_LINE = 8            # pi sections of each Metal5 reference line
TECH = "klayout_pex_protobuf/ihp-sg13g2_tech.pb.json"


# ---------------------------------------------------------------- leaf layouts
def comp_files() -> tuple[Path, Path, str]:
    """(gds, cdl, cell) of the comparator leaf as `make adc-comp` writes them; without them (a
    clean checkout's tests) drawn by its generator into build/adc/pex/cells."""
    cell = comp.cell_name(comp.design())
    made, own = CELLS / cell, WORK / "cells" / cell
    for d in (made, own):
        if (d / f"{cell}.gds").is_file() and (d / f"{cell}.cdl").is_file():
            return d / f"{cell}.gds", d / f"{cell}.cdl", cell
    from ixla.blocks.adc import comparator_layout as CL
    CL.write_views(root=WORK / "cells", views=("gds", "spice", "cdl"))
    return own / f"{cell}.gds", own / f"{cell}.cdl", cell


def ladder_files(b: int) -> tuple[Path, Path, str]:
    """(gds, cdl, cell) of the converter's ladder (C.ladder_params(b)), drawn by its generator
    into build/adc/pex/cells (`make adc-ladder` draws ladder.yaml's leaf, another cell)."""
    from ixla.blocks.adc import ladder as LAD
    lp = C.ladder_params(b)
    cell = LAD.ladder_name(**lp)
    d = WORK / "cells" / cell
    gds, cdl = d / f"{cell}.gds", d / f"{cell}.cdl"
    if not gds.is_file():
        LAD.write_views(root=WORK / "cells", views=("gds", "spice", "cdl"), **lp)
    return gds, cdl, cell


# ---------------------------------------------------------------- extraction and reduction
def extract_leaf(gds: Path, top: str, cdl: Path, nets=()) -> Path:
    """kpex 2.5D RC of gds/top (ixla.signoff.pex) with the schematic's port order; internal nets
    named after the schematic (kpex's LVS cross reference) -> build/adc/pex/<top>.pex.spice."""
    from ixla.blocks.lna.signoff import lvs_net_names, rename_nets
    from ixla.signoff import pex
    t0 = time.monotonic()
    run_dir = BUILD / "pex" / top
    raw = pex.run_kpex(Path(gds).resolve(), top, Path(cdl).resolve(), run_dir)
    names = {}
    if nets:
        lvsdb = run_dir / f"{top}__{top}" / f"{top}.lvsdb.gz"
        names = lvs_net_names(lvsdb, nets)
    text = pex.stitch(rename_nets(raw.read_text(), names), top, pex.subckt_ports(cdl, top))
    out = WORK / f"{top}.pex.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace("\n", f"\n* extraction time {time.monotonic() - t0:.1f} s; "
                                      f"{len(names)} nets named from the LVS cross reference\n", 1))
    return out


def reduce_leaf(full: Path) -> tuple[Path, object]:
    """TICER reduction (defaults of ixla.signoff.reduce) -> <top>.pex_red.spice, and its report."""
    from ixla.signoff import reduce as R
    out = full.with_name(full.name.replace(".pex.spice", ".pex_red.spice"))
    return out, R.reduce(full, out)


# ---------------------------------------------------------------- column wiring by hand
def _tech_caps() -> dict:
    """{layer: (area aF/um2, perimeter aF/um)} to substrate from klayout-pex's ihp-sg13g2 tech."""
    import subprocess

    from ixla.signoff.pex import kpex_python
    code = ("import json, importlib.util, pathlib; s = importlib.util.find_spec('klayout_pex_protobuf');"
            f"print(pathlib.Path(list(s.submodule_search_locations)[0]).parent / '{TECH}')")
    path = subprocess.run([str(kpex_python()), "-c", code], capture_output=True, text=True, check=True).stdout.strip()
    d = json.loads(Path(path).read_text())
    return {s["layer_name"]: (float(s["area_capacitance"]), float(s.get("perimeter_capacitance", 0.0)))
            for s in d["process_parasitics"]["capacitance"]["substrates"]}


def _wire(rs: dict, caps: dict, layer: str, length: float, width: float) -> tuple[float, float]:
    """(R ohm, C to substrate F) of a straight wire: Rs L/W; area and perimeter C."""
    a, p = caps[layer]
    return rs[layer] * length / width, (a * length * width + p * 2 * (length + width)) * 1e-18


def column_wiring(b: int = 6) -> dict:
    """R and C of the column wiring outside the leaves (converter_layout.core_cell's geometry):
    the two reference lines with their end stacks, the tap jogs, the Metal4 rails VIP/VIN/CLK."""
    from ixla.blocks.adc import converter_layout as CLY
    from ixla.blocks.adc import ladder as LAD
    from ixla.layout.leafkit import new_layout, snap
    from ixla.signoff.pex import itf_resistances
    rs, caps = itf_resistances(), _tech_caps()
    rv = rs["Via1"]                                    # Via1..Via4: 9 ohm per cut (ITF RPV)
    ly = new_layout()
    lp = C.ladder_params(b)
    lad = LAD.ladder(layout=ly, **lp)
    sl = CLY.slice_cell(ly)
    d = ly.dbu
    lb = lad.bbox()
    lw = lb.width() * d
    lpins, sp = CLY._pins(lad), CLY._pins(sl)
    pitch, n, H = float(lp["pitch_um"]), 2 ** b, CLY.H
    xa = snap(lw + CLY.LAD_GAP)
    xr_b = lpins["t1"][3]
    xr_a = snap(xa + xr_b)
    x0 = snap(xr_a + CLY.SLICE_GAP + CLY.X_VRP)
    xv_n, xv_p = snap(xr_a + CLY.X_VRN), snap(xr_a + CLY.X_VRP)
    y_first = snap(LAD.tap_y(b, 1, pitch, lp["n_dummy"]) - H / 2)
    W = CLY.W4

    def yrel(k, y):
        r = k - 1
        return snap(y_first + r * H + (y if r % 2 == 0 else H - y))

    ja, jb = [], []
    for k in range(1, n):
        yt = LAD.tap_y(b, k, pitch, lp["n_dummy"])
        yp = yrel(k, (sp["VRP"][2] + sp["VRP"][4]) / 2)
        yn = yrel(k, (sp["VRN"][2] + sp["VRN"][4]) / 2)
        segs_a = [("Metal2", xv_p + 0.145 - (xr_a - 0.3)), ("Metal3", abs(yt - yp) + W), ("Metal3", x0 + 0.3 - xv_p)]
        segs_b = [("Metal4", xv_n + 0.145 - (xr_b - 0.4)), ("Metal3", abs(yt - yn) + W), ("Metal3", x0 + 0.3 - xv_n)]
        for segs, vias, out in ((segs_a, 1, ja), (segs_b, 3, jb)):
            r = vias * rv
            c = 0.0
            for lay, L in segs:
                ri, ci = _wire(rs, caps, lay, L, W)
                r, c = r + ri, c + ci
            out.append((r, c))
    y_bot = LAD.tap_y(b, 0, pitch, lp["n_dummy"])
    y_top = LAD.tap_y(b, n, pitch, lp["n_dummy"])
    x_in, x_out = snap(lb.left * d + CLY.LINE_X[0]), snap(lb.left * d + CLY.LINE_X[1])
    xl_b = snap(lpins["vrn"][1])
    lines = {}
    # VRP line (outer): pin at the top; bottom end -> ladder B's vrn port (Metal2 traveller,
    # Metal2->Metal5 stack); top: ladder A's vrp port (Metal3 traveller over ladder B,
    # Metal3->Metal5 stack at the line, Metal2->Metal3 stack at A)
    # VRN line (inner): pin 1.2 um below the top; bottom end -> ladder A's vrn port (Metal3
    # traveller, Metal3->Metal5 and Metal2->Metal3 stacks); top: ladder B's vrp port (Metal2
    # traveller and 1.2 um jog, Metal2->Metal5 stack)
    for name, length, bot, top in (
            ("VRP", y_top - y_bot, [("Metal2", xl_b + 0.3 - x_out + 0.145)], [("Metal3", xr_a - 0.4 - x_out + 0.145)]),
            ("VRN", y_top - 1.2 - y_bot, [("Metal3", xr_a - 0.4 - x_in + 0.145)], [("Metal2", xl_b + 0.3 - x_in + 0.145), ("Metal2", 1.2)])):
        r_line, c_line = _wire(rs, caps, "Metal5", length, W)
        ends = {}
        for side, segs in (("bottom", bot), ("top", top)):
            r = 3 * rv
            c = 0.0
            for lay, L in segs:
                ri, ci = _wire(rs, caps, lay, L, W)
                r, c = r + ri, c + ci
            ends[side] = (r, c)
        lines[name] = dict(length_um=length, r_line=r_line, c_line=c_line, r_bottom=ends["bottom"][0],
                           c_bottom=ends["bottom"][1], r_top=ends["top"][0], c_top=ends["top"][1])
    # rails through the column (Metal4, PIN_RAIL_W): R per slice pitch; their C lies inside the
    # comparator cell and is in the leaf extraction
    rails = {p: dict(width_um=sp[p][3] - sp[p][1], r_per_slice=rs["Metal4"] * H / (sp[p][3] - sp[p][1]))
             for p in ("VIP", "VIN", "CLK")}
    ja, jb = np.array(ja), np.array(jb)
    return dict(b=b, rs=rs, caps={k: caps[k] for k in ("Metal2", "Metal3", "Metal4", "Metal5")},
                jog_a=dict(r_mean=float(ja[:, 0].mean()), r_min=float(ja[:, 0].min()), r_max=float(ja[:, 0].max()),
                           c_mean=float(ja[:, 1].mean())),
                jog_b=dict(r_mean=float(jb[:, 0].mean()), r_min=float(jb[:, 0].min()), r_max=float(jb[:, 0].max()),
                           c_mean=float(jb[:, 1].mean())),
                lines=lines, rails=rails, slice_pitch_um=H, n_slices=n - 1)


def _line_text(name: str, a: str, z: str, r: float, c: float, nseg: int) -> list[str]:
    """An RC line from a to z in nseg pi sections (C to ground node 0)."""
    out = []
    nodes = [a] + [f"{name}_{i}" for i in range(1, nseg)] + [z]
    for i in range(nseg):
        out.append(f"R{name}{i} {nodes[i]} {nodes[i + 1]} {r / nseg:.6g}")
    for i, nd in enumerate(nodes):
        w = 0.5 if i in (0, nseg) else 1.0
        out.append(f"C{name}{i} {nd} 0 {w * c / nseg:.6g}")
    return out


def column_text(b: int, comp_cell: str, ladder_cell: str, wiring: dict) -> tuple[str, str, str]:
    """Wrapper subckts of the extracted leaves with the column wiring: (text, comparator wrapper,
    ladder wrapper).  Both ladders reach their bottom end (the `vrn` port: ladder A's VRN, ladder
    B's VRP) through a reference line, their top end through a short traveller: the wrapper
    takes the mean of the two lines' figures (they differ by < 1 %)."""
    n = 2 ** b
    ja, jb = wiring["jog_a"], wiring["jog_b"]
    L = wiring["lines"]
    mean = lambda k: (L["VRP"][k] + L["VRN"][k]) / 2          # noqa: E731
    cw, lw = f"{comp_cell}_col", f"{ladder_cell}_col"
    pins = " ".join(p for p in comp.pins(comp.design().trim_bits))
    inner = pins.replace("VRP", "vrp_j").replace("VRN", "vrn_j")
    taps = " ".join(f"t{k}" for k in range(1, n))
    itaps = " ".join(f"ti{k}" for k in range(1, n))
    T = [f"* column wiring (ixla.blocks.adc.pex.column_wiring, by hand from converter_layout's geometry):",
         f"* tap jog A (VRP side) {ja['r_mean']:.2f} ohm ({ja['r_min']:.2f}..{ja['r_max']:.2f}), {ja['c_mean'] * 1e15:.3f} fF;"
         f" tap jog B (VRN side) {jb['r_mean']:.2f} ohm ({jb['r_min']:.2f}..{jb['r_max']:.2f}), {jb['c_mean'] * 1e15:.3f} fF",
         f"* reference lines Metal5: VRP {L['VRP']['r_line']:.1f} ohm {L['VRP']['c_line'] * 1e15:.1f} fF, "
         f"VRN {L['VRN']['r_line']:.1f} ohm {L['VRN']['c_line'] * 1e15:.1f} fF",
         f".subckt {cw} {pins}",
         f"Rja VRP vrp_j {ja['r_mean']:.6g}", f"Cja1 VRP 0 {ja['c_mean'] / 2:.6g}", f"Cja2 vrp_j 0 {ja['c_mean'] / 2:.6g}",
         f"Rjb VRN vrn_j {jb['r_mean']:.6g}", f"Cjb1 VRN 0 {jb['c_mean'] / 2:.6g}", f"Cjb2 vrn_j 0 {jb['c_mean'] / 2:.6g}",
         f"X1 {inner} {comp_cell}", f".ends {cw}",
         f".subckt {lw} vrp vrn {taps} vss",
         f"Rtop vrp vrp_i {mean('r_top'):.6g}", f"Ctop vrp_i 0 {mean('c_top'):.6g}",
         f"Rbot vrn vrn_l {mean('r_bottom'):.6g}", f"Cbot vrn_l 0 {mean('c_bottom'):.6g}"]
    T += _line_text("ln", "vrn_l", "vrn_i", mean("r_line"), mean("c_line"), NSEG_LINE)
    T += [f"X1 vrp_i vrn_i {taps} vss {ladder_cell}", f".ends {lw}"]
    return "\n".join(T) + "\n", cw, lw


def extract(b: int = 6, log=print) -> dict:
    """Both leaves extracted and reduced, the column wiring, the slice netlist and its record."""
    t0 = time.monotonic()
    rec = {}
    gds, cdl, cc = comp_files()
    nets = sorted({n for d in comp.devices(comp.design()) for n in d.nets})
    t = time.monotonic()
    full_c = extract_leaf(gds, cc, cdl, nets)
    rec["comp"] = dict(cell=cc, gds=str(gds), full=str(full_c), seconds=time.monotonic() - t)
    gds_l, cdl_l, lc = ladder_files(b)
    t = time.monotonic()
    full_l = extract_leaf(gds_l, lc, cdl_l)
    rec["ladder"] = dict(cell=lc, gds=str(gds_l), full=str(full_l), seconds=time.monotonic() - t)
    for key, full in (("comp", full_c), ("ladder", full_l)):
        red, rep = reduce_leaf(full)
        rec[key].update(reduced=str(red), reduction=rep.line())
        log(f"adc pex: {rec[key]['cell']} extracted in {rec[key]['seconds']:.1f} s; {rep.line()}")
    w = column_wiring(b)
    text, cw, lw = column_text(b, cc, lc, w)
    body = "\n".join(Path(rec[k]["reduced"]).read_text() for k in ("comp", "ladder"))
    f = WORK / f"slices_b{b}_pex.spice"
    # KLU: the 63 extracted comparators make a ~21 000-node matrix; Sparse 1.3 took > 40 min per
    # static deck (the 2400 s limit), KLU factorises it several times faster (docs/reduction.md)
    f.write_text(f"* slice array of adc_b{b}, extracted view (ixla.blocks.adc.pex): reduced kpex "
                 f"leaves + column wiring\n.options klu\n" + body + "\n" + text)
    rec.update(comp_cell=cw, ladder_cell=lw, wiring=w, netlist=str(f), seconds=time.monotonic() - t0)
    (WORK / f"slices_b{b}_pex.json").write_text(json.dumps(rec, indent=1, default=float))
    log(f"adc pex: {f} in {rec['seconds']:.0f} s")
    return rec


# ---------------------------------------------------------------- validation of the leaf
def leaf_checks(corner=("mos_tt", 27, 1.2), views=("sch", "full", "red"), tag: str = "pexval",
                workers: int = 1, func_views=("sch", "full", "red"), files: dict | None = None,
                dv_lsb: float = 0.25) -> dict:
    """The comparator alone (comp_benches' benches) on the schematic, the full and the reduced
    extraction at one corner: its threshold (14 bisections over +-100 mV, nominal devices, trim
    code 0, one decision per transient from the operating point: the systematic offset), then
    four consecutive decisions at threshold +- dv_lsb LSB (the bits, the slower latch and output
    decision times).  {view: {offset, bits, t_latch, t_out}}."""
    from ixla.blocks.adc import comp_benches as CB
    p = comp.design()
    q = CB.lsb()
    cell = comp.cell_name(p)
    files = files or {"sch": CB.write_netlist(p), "full": WORK / f"{cell}.pex.spice",
                      "red": WORK / f"{cell}.pex_red.spice"}
    t0 = time.monotonic()
    calls = [CB.offset_calls(Path(files[v]).resolve(), p, corner, 1, 1, trim=False, mismatch=False, nbis=14,
                             span=0.1, name=f"{tag}_{v}_off") for v in views]
    sims, err = CB.run_all(calls, list(views), resume=True, workers=workers)
    if err:
        raise RuntimeError(f"comparator thresholds: {err}")
    out = {v: dict(offset=CB.offset_reduce(sims[v])["raw"][0], netlist=str(files[v])) for v in views}
    fv = [v for v in views if v in func_views]
    dv = dv_lsb * q
    vids = {v: [out[v]["offset"] + x for x in (dv, -dv, dv, -dv)] for v in fv}
    calls = [CB.functional_calls(Path(files[v]).resolve(), p, corner, vids[v], name=f"{tag}_{v}_func{dv_lsb:g}")
             for v in fv]
    sims, err = CB.run_all(calls, fv, resume=True, workers=workers)
    if err:
        raise RuntimeError(f"comparator decisions: {err}")
    for v in fv:
        rows = CB.functional_reduce(sims[v], corner, vids[v])
        out[v].update(vids=vids[v], bits=[r["bit"] for r in rows],
                      t_latch=max(r["t_latch"] or math.inf for r in rows),
                      t_out=max(r["t_out"] or math.inf for r in rows[1:]))
    out["seconds"] = time.monotonic() - t0
    return out


def offset_sources(corner=("mos_tt", 27, 1.2), tag: str = "pexval_var") -> dict:
    """Where the extracted comparator's systematic offset comes from: its threshold with the
    reduced netlist's C removed, with its R shorted (1 mOhm), with both; and the coupling
    capacitances whose mirror-image counterpart (fn<->fp, lp<->ln, ...) differs most."""
    import re
    from collections import defaultdict

    from ixla.blocks.adc import comp_benches as CB
    from ixla.signoff import reduce as R
    cell = comp.cell_name(comp.design())
    red = WORK / f"{cell}.pex_red.spice"
    src = red.read_text().splitlines()
    short = lambda l: re.sub(r"\S+$", "1e-3", l) if l.startswith("Rr") else l      # noqa: E731
    var = {"no_c": [l for l in src if not l.startswith("Cr")], "r_shorted": [short(l) for l in src],
           "neither": [short(l) for l in src if not l.startswith("Cr")]}
    files = {}
    for k, lines in var.items():
        files[k] = WORK / f"{cell}.var_{k}.spice"
        files[k].write_text("\n".join(lines) + "\n")
    r = leaf_checks(corner, views=tuple(var), tag=tag, func_views=(), files=files)
    net = R.parse(red)
    cap = defaultdict(float)
    for a, b, c in net.capacitors:
        cap[tuple(sorted((a.split(".")[0], b.split(".")[0])))] += c
    mir = {"fn": "fp", "lp": "ln", "lpb": "lnb", "OUTP": "OUTN", "VIP": "VIN", "VRN": "VRP", "x1": "x2",
           **{f"TN{i}": f"TP{i}" for i in range(comp.design().trim_bits)}}
    mir.update({v: k for k, v in list(mir.items())})
    rows = []
    for (x, y), c in cap.items():
        m = tuple(sorted((mir.get(x, x), mir.get(y, y))))
        if (x, y) <= m:
            rows.append((abs(c - cap.get(m, 0.0)), f"{x}-{y}", c, f"{m[0]}-{m[1]}", cap.get(m, 0.0)))
    rows.sort(reverse=True)
    return dict(offsets={k: r[k]["offset"] for k in var},
                asymmetric=[dict(pair=a, c=c, mirror=m, c_mirror=cm) for _, a, c, m, cm in rows[:12]])


# ---------------------------------------------------------------- tap voltages (DC)
def taps(b: int = 6, corner: str = "typ") -> dict:
    """Tap voltages of both ladders as the slice array drives them (VRP, VRN through the bench's
    driver resistance), schematic slice netlist vs extracted: per slice the differential reference
    ta_k - tb_k, its error against the schematic in LSB, and the ladders' end voltages."""
    from ixla.blocks.adc import adc_benches as AB
    from ixla.sim.ngspice import run
    c, co = AB.conditions(), AB.corner_of(corner)
    n = 2 ** b
    q = AB.lsb(b)
    res = {}
    for view in ("sch", "pex"):
        f, _, lc = AB.slice_netlist(b, view)
        vec = " ".join([f"v(ta{k})" for k in range(1, n)] + [f"v(tb{k})" for k in range(1, n)] + ["v(vrp)", "v(vrn)"])
        deck = "\n".join([
            f"* tap voltages of the slice array's ladders ({view})", f".include {f}",
            f".lib cornerMOSlv.lib {co['mos']}", f".lib cornerRES.lib {co['res']}", f".temp {co['temp']}",
            "Vss vss 0 dc 0", f"Vrp vrps 0 dc {c['vrp']}", f"Vrn vrns 0 dc {c['vrn']}",
            f"Rrp vrps vrp {c['rdrv']:g}", f"Rrn vrns vrn {c['rdrv']:g}",
            f"XLA vrp vrn {' '.join(f'ta{k}' for k in range(1, n))} vss {lc}",
            f"XLB vrn vrp {' '.join(f'tb{k}' for k in range(1, n))} vss {lc}",
            ".control", "set wr_vecnames", "set wr_singlescale", "op", f"wrdata taps.dat {vec}", ".endc", ".end"])
        d = run(deck, WORK / "sim" / f"taps_{view}_{corner}", "taps").data("taps")
        ta = np.array([float(d[f"v(ta{k})"][0]) for k in range(1, n)])
        tb = np.array([float(d[f"v(tb{k})"][0]) for k in range(1, n)])
        res[view] = dict(ta=ta.tolist(), tb=tb.tolist(), ref=(ta - tb).tolist(),
                         vrp=float(d["v(vrp)"][0]), vrn=float(d["v(vrn)"][0]))
    ideal = np.array([AB.ideal_threshold(b, k) for k in range(1, n)])
    rs, rp = np.array(res["sch"]["ref"]), np.array(res["pex"]["ref"])
    span = lambda r: float((r[-1] - r[0]) / (n - 2))          # noqa: E731  (LSB per step)
    err = (rp - rs) / q
    fit = np.polyfit(np.arange(1, n), rp, 1)
    nl = (rp - np.polyval(fit, np.arange(1, n))) / q
    return dict(corner=corner, lsb=q, sch=res["sch"], pex=res["pex"],
                err_lsb=err.tolist(), err_max_lsb=float(np.abs(err).max()),
                err_mid_lsb=float(err[n // 2 - 1]), err_end_lsb=[float(err[0]), float(err[-1])],
                step_sch_lsb=span(rs) / q, step_pex_lsb=span(rp) / q, gain_pex=float(span(rp) / span(rs)),
                offset_pex_lsb=float(rp[n // 2 - 1] / q), nonlin_pex_max_lsb=float(np.abs(nl).max()),
                ideal_dev_sch_max_lsb=float(np.abs((rs - ideal) / q).max()))


# ---------------------------------------------------------------- column timing (clock and input rails)
def elmore_chain(r_seg: float, c_node, feed: int, r_src: float = 0.0) -> np.ndarray:
    """Elmore delay (s) to every node of a uniform RC chain (segment R r_seg between neighbouring
    nodes, node i loaded by c_node[i]) fed at node `feed` (0 or len-1) through r_src."""
    c = np.asarray(c_node, float)
    n = len(c)
    order = np.arange(n) if feed == 0 else np.arange(n)[::-1]
    cc = c[order]
    down = np.cumsum(cc[::-1])[::-1]            # C at and beyond each node (away from the feed)
    tau = r_src * c.sum() + np.concatenate([[0.0], np.cumsum(r_seg * down[1:])])
    out = np.empty(n)
    out[order] = tau
    return out


def chain_response(r_seg: float, c_node, feed: int, r_src: float, f: float) -> np.ndarray:
    """Transfer (complex) from the source to every node of the same chain at frequency f (exact
    phasor solution of the lumped chain)."""
    c = np.asarray(c_node, float)
    n = len(c)
    g = 1.0 / r_seg
    Y = np.diag(2j * np.pi * f * c + 0j)
    for i in range(n - 1):
        Y[i, i] += g
        Y[i + 1, i + 1] += g
        Y[i, i + 1] -= g
        Y[i + 1, i] -= g
    Y[feed, feed] += 1.0 / r_src
    rhs = np.zeros(n, complex)
    rhs[feed] = 1.0 / r_src
    return np.linalg.solve(Y, rhs)


def column_timing(b: int = 6, c_clk_slice: float | None = None, c_in_side: float | None = None,
                  pex_json: Path | None = None, fin: float | None = None) -> dict:
    """Clock skew and input-line delay along the column's Metal4 rails (0.4 um, 3.96 ohm per
    18 um slice; converter_layout: CKC enters at slice 1 from the control row below the column,
    VIP and VIN at slice 2^B - 1 at the top) with the per-slice loads measured on the extracted
    slice array: clock, c_clk_eq / (2^B - 1) (the clock source's charge per period over VDD);
    input, per side 2 Cin / (2^B - 1) (Cin differential).  The rails' own C is inside the leaf
    extraction and so inside these loads.  Clock: Elmore delay (an upper bound of the 50 % delay
    of an RC tree).  Input: the exact phasor of the lumped chain at the near-Nyquist tone (source
    resistance RSRC of the benches): its phase delay and gain per slice.  Delta_k = t_clk(k) -
    t_in(k) about its mean is when slice k samples the source's signal."""
    from ixla.blocks.adc import adc_benches as AB
    w = column_wiring(b)
    n = 2 ** b - 1
    if c_clk_slice is None or c_in_side is None:
        d = json.loads(Path(pex_json or BUILD / "results" / "adc_pex.json").read_text())
        c_clk_slice = c_clk_slice or d["detail"]["typ"]["c_clk_eq"] / n
        c_in_side = c_in_side or 2 * d["corners"]["typ"]["cin_f"] / n
    cnd = AB.conditions()
    fin = fin or AB.FORMS["short"]["nyq"][1] * cnd["fs"] / AB.FORMS["short"]["nyq"][0]
    r_clk = w["rails"]["CLK"]["r_per_slice"]
    r_in = w["rails"]["VIP"]["r_per_slice"]
    t_clk = elmore_chain(r_clk, [c_clk_slice] * n, 0)
    t_in_elmore = elmore_chain(r_in, [c_in_side] * n, n - 1, cnd["rsrc"])
    h = chain_response(r_in, [c_in_side] * n, n - 1, cnd["rsrc"], fin)
    t_in = -np.angle(h) / (2 * np.pi * fin)
    dl = t_clk - t_in
    return dict(r_clk_slice=r_clk, r_in_slice=r_in, c_clk_slice=c_clk_slice, c_in_side=c_in_side, fin=fin,
                clock_skew=float(t_clk.max() - t_clk.min()), input_skew=float(t_in.max() - t_in.min()),
                input_skew_elmore=float(t_in_elmore.max() - t_in_elmore.min()),
                input_gain_min=float(np.abs(h).min()), input_gain_max=float(np.abs(h).max()),
                t_clk=t_clk.tolist(), t_in=t_in.tolist(), gain=np.abs(h).tolist(), delta=(dl - dl.mean()).tolist(),
                delta_pp=float(dl.max() - dl.min()))


def skew_enob(th, delta, gain=None, b: int = 6, n: int = 64, m: int = 31) -> dict:
    """ENOB of the near-Nyquist coherent sine (adc_benches.sine_plan's amplitude and phase) decided
    by ideal comparators at the thresholds th (V), slice k seeing the tone Delta_k late and scaled by
    gain_k / mean(gain) (behavioural: the column's timing alone, on the measured thresholds); and
    with neither, for reference."""
    from ixla.blocks.adc import adc_benches as AB
    from ixla.blocks.adc import encoder as E
    p = AB.sine_plan(b, n, m, th)
    w = 2 * np.pi * p["fin"]
    g = np.ones(len(th)) if gain is None else np.asarray(gain) / np.mean(gain)
    out = {}
    for key, dd, gg in (("no_skew", np.zeros(len(th)), np.ones(len(th))), ("skew", np.asarray(delta), g)):
        v = p["mid"] + p["amp"] * gg[None, :] * np.sin(p["ph"][:, None] + w * dd[None, :])
        dec = (v > np.asarray(th)[None, :]).astype(int)
        codes = np.array([E.code(b, list(r)) for r in dec])
        out[key] = AB.spectrum_metrics(codes, b, m)["enob_bit"]
    return out


# ---------------------------------------------------------------- the table on the extracted view
def merge(parts: list[Path], out: Path) -> dict:
    """One adc_pex.json from characterize() runs on subsets of the corners (later parts win)."""
    doc = None
    for p in parts:
        if not Path(p).is_file():
            continue
        d = json.loads(Path(p).read_text())
        if doc is None:
            doc = dict(d, corners={}, detail={}, stage_seconds={}, seconds=0.0, parts=[])
        doc["corners"].update(d["corners"])
        doc["detail"].update(d["detail"])
        doc["stage_seconds"][",".join(d["corners"])] = d["stage_seconds"]
        doc["seconds"] += d["seconds"]
        doc["parts"].append(str(p))
    if doc is None:
        raise FileNotFoundError(f"none of {parts}")
    from ixla.blocks.adc import adc_benches as AB
    # corners where only the static stage ran (static_only): their static figures
    for f in sorted(WORK.glob("static_pex_*.json"), key=lambda p: p.stat().st_mtime):
        for co, v in json.loads(f.read_text())["corners"].items():
            if co not in doc["corners"]:
                doc["corners"][co] = {k: v[k] for k in ("dnl_max_lsb", "inl_max_lsb", "missing_codes", "fs_msps")}
                doc["detail"][co] = dict(v, stage="static only")
                doc["parts"].append(str(f))
    order = list(AB.spec_corners())
    doc["corners"] = {k: doc["corners"][k] for k in order if k in doc["corners"]}
    # characterize's p_meta comes from the schematic comparator's decision figures (comp_record):
    # not a figure of the extracted view (its latch is 1.6-1.9x slower at typ, leaf_checks); the
    # extracted comparator's own decision decks (meta(), `make adc-pex-meta`) give it
    m = json.loads(META.read_text())["corners"] if META.is_file() else {}
    for k in doc["corners"]:
        doc["corners"][k]["p_meta"] = m[k].get("p_meta") if k in m else None
        if k in m:
            doc["detail"].setdefault(k, {})["meta"] = m[k]
    doc["p_meta_note"] = (f"from the extracted comparator's decision decks ({META.name})" if m else
                          f"no {META.name}: run `python -m ixla.blocks.adc.pex meta` (make adc-pex-meta)")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(doc, indent=1, default=float))
    tmp.replace(out)
    return doc


META = WORK / "meta_pex.json"


def meta(corners: list[str] | None = None, b: int = 6, log=print) -> Path:
    """p_meta of the extracted comparator (the reduced kpex leaf) at the spec's corners: the
    schematic's decision deck (comp_benches.decision_calls: +-1/4 LSB, then inputs from 1 mV down
    to 10 uV) on the extracted leaf, its regeneration tau, tau_in and dv_meta, and p_meta as
    adc_benches.p_meta_of derives it; where the decision time does not grow with 1/|vid|
    (tau_in <= 0: the inputs missed the threshold) p_meta is None with the reason.  Every corner
    is run; a deck that fails stops the step (no partial record) -> build/adc/pex/meta_pex.json."""
    from ixla.blocks.adc import adc_benches as AB
    from ixla.blocks.adc import comp_benches as CB
    p = comp.design()
    red = (WORK / f"{comp.cell_name(p)}.pex_red.spice").resolve()
    if not red.is_file():
        raise FileNotFoundError(f"{red}: run `make adc-pex` (python -m ixla.blocks.adc.pex extract)")
    corners = corners or list(AB.spec_corners())
    spec_c = {co: AB.corner_of(co) for co in corners}
    calls = [CB.decision_calls(red, p, (k["mos"], int(k["temp"]), k["vdd"]), name="pexdec")
             for k in spec_c.values()]
    log(f"adc pex meta: decision decks of the extracted comparator at {len(calls)} corners")
    sims, err = CB.run_all(calls, corners, resume=True)
    if err:
        raise RuntimeError("adc pex meta: " + "; ".join(f"{k}: {v}" for k, v in err.items()))
    out = {}
    for co, k in spec_c.items():
        d = CB.decision_reduce(sims[co], (k["mos"], int(k["temp"]), k["vdd"]))
        dec = {x: d[x] for x in ("tau", "tau_in", "dv_meta", "p_meta")}
        if not d["tau_in"] > 0:
            # the decision time does not grow as the input shrinks: the small inputs (1 mV .. 10 uV
            # about 0 V) do not straddle this comparator's threshold, so the deck saw no
            # metastable decision and dv_meta is no measurement
            out[co] = dict(p_meta=None, decision=dec, note=(
                f"tau_in {d['tau_in'] * 1e12:.2f} ps: the decision time does not grow with 1/|vid|; the deck's small "
                "inputs about 0 V miss the extracted comparator's threshold (its systematic offset and history "
                "effect), so no metastable decision was seen"))
            log(f"adc pex meta {co}: no metastable decision seen (tau_in {d['tau_in'] * 1e12:.2f} ps): p_meta not derived")
            continue
        out[co] = dict(AB.p_meta_of(d, b), decision=dec)
        log(f"adc pex meta {co}: tau {d['tau'] * 1e12:.1f} ps, p_meta {out[co]['p_meta']:.3g}")
    META.parent.mkdir(parents=True, exist_ok=True)
    tmp = META.with_suffix(".tmp")
    tmp.write_text(json.dumps(dict(netlist=str(red), corners=out), indent=1, default=float))
    tmp.replace(META)
    return META


def sim(corners: list[str], b: int = 6, form: str = "short", log=print) -> dict:
    """adc_benches.characterize on the extracted slice array for `corners` (one part file per
    call in build/adc/pex/), merged into build/results/adc_pex.json."""
    from ixla.blocks.adc import adc_benches as AB
    from ixla.check import spec as spec_mod
    from ixla.signoff.pex import check_rc
    sp = spec_mod.load("adc")
    check_rc(sp, {c: sp["corners"][c] for c in corners})
    part = WORK / f"adc_pex_{form}_{'_'.join(corners)}.json"
    AB.characterize(form, b, corners=corners, view="pex", netlist=AB.slice_netlist(b, "pex"), out=part, log=log)
    parts = sorted(WORK.glob(f"adc_pex_{form}_*.json"), key=lambda p: p.stat().st_mtime)
    return merge(parts, BUILD / "results" / "adc_pex.json")


def leaves_only(b: int = 6) -> tuple[Path, str, str]:
    """Diagnostic slice netlist: the extracted leaves and the tap jogs, the ladders' ends on the
    reference pins directly (no reference-line R and C): what the leaves' own parasitics do."""
    rec = json.loads((WORK / f"slices_b{b}_pex.json").read_text())
    f = WORK / f"slices_b{b}_pexleaf.spice"
    text = (WORK / f"slices_b{b}_pex.spice").read_text()
    head, _, _ = text.partition(f".subckt {rec['ladder_cell']} ")
    f.write_text(head)
    return f, rec["comp_cell"], rec["ladder"]["cell"]


def static_only(corners: list[str], b: int = 6, form: str = "short", log=print, variant: str = "pex") -> Path:
    """The static stage of characterize (same decks, reused when already run) at `corners`, reduced
    to the static figures (DNL, INL, missing codes, sample-rate check, analog power, clock charge);
    written as a part file build/adc/pex/static_pex_<corners>.json (the digital and dynamic
    figures need characterize's second stage).  The static figures are characterize()'s
    (adc_benches.static_figures): with an undecided transition they are None (not measured, the
    table judges them FAIL) and `not_measured` says why."""
    from ixla.blocks.adc import adc_benches as AB
    from ixla.blocks.adc import comp_benches as CB
    from ixla.check import spec as spec_mod
    from ixla.signoff.pex import check_rc
    sp = spec_mod.load("adc")
    check_rc(sp, {c: sp["corners"][c] for c in corners})
    f = AB.FORMS[form]
    net = AB.slice_netlist(b, "pex") if variant == "pex" else leaves_only(b)
    tag0 = f"{form}_b{b}_{variant}"
    calls = [AB.static_call(b, co, f"{tag0}_static_{co}", netlist=net, nbis=f["nbis"]) for co in corners]
    t0 = time.time()
    sims, err = CB.run_all(calls, corners, resume=True)
    if err:
        raise RuntimeError("adc pex static: " + "; ".join(f"{k}: {v}" for k, v in err.items()))
    out = {}
    for co in corners:
        s = AB.static_reduce(sims[co], b, AB.corner_of(co)["vdd"], nbis=f["nbis"])
        sf = AB.static_figures(s, AB.conditions()["fs"])
        out[co] = dict(dnl_max_lsb=sf["dnl_max_lsb"], inl_max_lsb=sf["inl_max_lsb"], missing_codes=sf["missing_codes"],
                       fs_msps=sf["fs_msps"], resolution_bit=sf["resolution_bit"], p_analog_w=s["p_analog_w"],
                       p_ref_w=s["p_ref_w"], c_clk_eq=s.get("c_clk_eq"), at_bracket_edge=s["at_bracket_edge"],
                       undecided=s["undecided"], code_range_hit=s["code_range_hit"], gain_error=s["gain_error"],
                       codes=s["codes"], thresholds=s["thresholds"], search_levels=s["search_levels"], raw=s["raw"],
                       not_measured=sf["not_measured"])
    path = WORK / f"static_{variant}_{'_'.join(corners)}.json"
    path.write_text(json.dumps(dict(form=form, b=b, view="pex", variant=variant, corners=out, seconds=time.time() - t0),
                               indent=1, default=float))
    log(f"adc pex static {corners}: {path} in {time.time() - t0:.0f} s")
    return path


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.adc.pex")
    ap.add_argument("step", choices=["extract", "validate", "meta", "sim", "static", "static-leaves", "taps",
                                     "timing"])
    ap.add_argument("--b", type=int, default=6)
    ap.add_argument("corners", nargs="*")
    a = ap.parse_args(argv)
    if a.step == "extract":
        extract(a.b)
    elif a.step == "validate":
        r = leaf_checks()
        r["sources"] = offset_sources()
        r["alternating"] = {f"{k:g}": leaf_checks(views=("sch", "red"), func_views=("sch", "red"), dv_lsb=k)
                            for k in (0.5, 1.0)}
        (WORK / "leaf_checks.json").write_text(json.dumps(r, indent=1, default=float))
        print(json.dumps(r, indent=1, default=float))
    elif a.step == "meta":
        print(meta(a.corners or None, a.b))
    elif a.step == "sim":
        sim(a.corners or ["typ"], a.b)
    elif a.step == "static":
        for co in a.corners or ["typ"]:
            static_only([co], a.b)
    elif a.step == "static-leaves":
        for co in a.corners or ["typ"]:
            static_only([co], a.b, variant="pexleaf")
    elif a.step == "taps":
        r = taps(a.b)
        (WORK / "taps.json").write_text(json.dumps(r, indent=1, default=float))
        print(json.dumps({k: v for k, v in r.items() if k not in ("sch", "pex", "err_lsb")}, indent=1))
    else:
        r = column_timing(a.b)
        print(json.dumps({k: v for k, v in r.items() if not isinstance(v, list)}, indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
