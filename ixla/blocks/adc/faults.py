"""Planted faults of the flash converter (issue 13): proof that its checks can fail.

Each fault is a plain function that writes a scratch copy under <root>/<fault>/ (a generator
option, or a netlist/layout transform of the reference; never an edit of sources) and returns
what it wrote.  Which check must catch each one:

    ladder_short   one ladder segment shorted (a 0 V source across it) in the slice array's netlist (B = 4)
                   -> static transfer with the trims at 0 (the ladder test): DNL/INL above 0.5 LSB
                   (the foreground calibration absorbs it: the error is inside the trim range)
    input_pair     the comparator's input pair one grid step (5 nm) wider in the slice's CDL
                   -> LVS of the slice (layout keeps the right pair): a property error naming them
    encoder_swap   th<i> and th<j> wired to each other's encoder input in the layout (adc_b4)
                   -> LVS of adc_b4, and the functional code test on the extracted connectivity
    spacing_cut    a Metal4 stub one grid step (5 nm) closer to a channel track of the slice
                   than M4.b allows -> DRC of the slice, rule M4.b alone (the slice without it
                   passes the same DRC)

    python -m ixla.blocks.adc.faults [ROOT]   -> builds every fault, runs the checks, prints what
                                                 caught what; exit 1 if a fault went uncaught.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ixla import BUILD
from ixla.blocks.adc import adc_benches as A
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import converter as C
from ixla.blocks.adc import converter_layout as CL
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import ladder as LAD
from ixla.layout import route
from ixla.layout.leafkit import new_layout

ROOT = BUILD / "faults" / "adc"
B_FAULT = 4            # the converter the layout and static faults use (seconds, not minutes)
SWAP = (3, 12)        # far apart: the encoder's bubble correction would mend a neighbour swap


def _dir(root, name) -> Path:
    d = (Path(root or ROOT) / name).resolve()
    d.mkdir(parents=True, exist_ok=True)
    return d


# ---------------------------------------------------------------- layouts
def slice_layout(root=None, spacing_cut: bool = False) -> dict:
    """The slice (reference or with the spacing cut): GDS and CDL."""
    d = _dir(root, "spacing_cut" if spacing_cut else "slice")
    ly = new_layout()
    c = CL.slice_cell(ly)
    if spacing_cut:
        # a 1 x 0.2 um stub in the free Metal4 row above the OUTP channel track (0.2 um wide, at
        # the OUTP pin's height), its lower edge Mn.b - 5 nm above the track's upper edge; 1 um
        # of facing edge and two narrow lines: the wide-line rule M4.e does not apply
        from ixla.layout import tech
        _, x1, y1, x2, y2 = CL._pins(CL.comp_cell(ly))["OUTP"]
        y = y2 + tech.rule("Mn_b") - tech.grid()
        route.box(c, "Metal4", 84.0, y, 85.0, y + tech.rule("Mn_a"))
    gds = d / f"{c.name}.gds"
    ly.write(str(gds))
    cdl = d / f"{c.name}.cdl"
    cdl.write_text(C.netlist(B_FAULT, "cdl"))
    return dict(gds=gds, cdl=cdl, top=c.name)


def input_pair(root=None) -> dict:
    """The slice's CDL with the comparator's input pair (VIP/VIN devices) one manufacturing grid
    step (5 nm) wider; the layout is the reference's."""
    ref = slice_layout(root)
    d = _dir(root, "input_pair")
    p = comp.design()
    text = ref["cdl"].read_text()
    pat = re.compile(rf"^(M\S* \S+ (?:VIP|VIN) \S+ \S+ sg13_lv_nmos w=){p.w_in:g}u", re.M)
    from ixla.layout import tech
    bad, k = pat.subn(rf"\g<1>{round(p.w_in + tech.grid(), 3):g}u", text)
    if k != 2:
        raise RuntimeError(f"input_pair: expected the 2 input devices in the CDL, found {k}")
    cdl = d / ref["cdl"].name
    cdl.write_text(bad)
    names = [m.group(0).split()[0] for m in pat.finditer(text)]
    return dict(ref, cdl=cdl, devices=names, w_um=p.w_in, step_um=tech.grid())


def top_layout(root=None, swap: tuple | None = None) -> dict:
    d = _dir(root, "encoder_swap" if swap else "top")
    ly = new_layout()
    c = CL.top_cell(B_FAULT, ly, swap_enc=swap)
    gds = d / f"{c.name}.gds"
    ly.write(str(gds))
    cdl = d / f"{c.name}.cdl"
    cdl.write_text(C.netlist(B_FAULT, "cdl"))
    return dict(gds=gds, cdl=cdl, top=c.name)


def encoder_map(extracted: str, b: int = B_FAULT) -> dict[int, int]:
    """From the LVS-extracted netlist of adc_b<B>: slice k's output th<k> drives encoder input
    t<j> -> {k: j}."""
    text = extracted.replace("\n+ ", " ")
    pins, inst = {}, {}
    cur = None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].upper() == ".SUBCKT":
            cur = w[1]
            pins[cur] = w[2:]
        elif w[0].upper() == ".ENDS":
            cur = None
        elif cur and cur.lower() == C.cell_name(b) and w[0].upper().startswith("X"):
            inst[w[-1]] = w[1:-1]
    core, enc = C.core_name(b), E.cell_name(b)
    cnet = dict(zip(pins[core], inst[core]))
    enet = dict(zip(pins[enc], inst[enc]))
    by_net = {v: p for p, v in enet.items()}
    out = {}
    for k in range(1, 2 ** b):
        p = by_net.get(cnet.get(f"th{k}"))
        out[k] = int(p[1:]) if p and p.startswith("t") and p[1:].isdigit() else 0
    return out


def functional_codes(mapping: dict[int, int], b: int = B_FAULT) -> list[tuple[int, int]]:
    """The code test of the extracted connectivity: every input level c (0 .. 2^B - 1) as the
    comparators' thermometer, through the wiring `mapping` into the encoder's logic; returns
    the (expected, got) pairs that differ."""
    n = 2 ** b
    bad = []
    for c in range(n):
        therm = [1 if c >= k else 0 for k in range(1, n)]
        t = [0] * (n - 1)
        for k, j in mapping.items():
            if j:
                t[j - 1] = therm[k - 1]
        got = E.code(b, t)
        if got != c:
            bad.append((c, got))
    return bad


# ---------------------------------------------------------------- netlist fault
def ladder_short(root=None, seg: int = 3, mode: str = "short") -> dict:
    """The slice array's netlist (comparator + ladder) with segment `seg` of the ladder shorted
    (mode 'short': a 0 V source in its place, an exact short) or mis-sized 2x (mode 'double':
    its length doubled); both ladders use the one subckt, so both are faulted at that segment.
    Measured (typ, trims at 0, raw DNL/INL): reference 0.29/0.40 LSB; segment 3 shorted
    0.98/0.60; segment 3 doubled 0.70/0.99; segment 6 doubled about 0.56 (the two ladders'
    shares of the error split over two codes).  The short at segments 6 and 9 (and a 0.5 ohm
    resistor at 6) stalled ngspice's time step at a comparator's internal clock node, so the
    fault takes segment 3."""
    d = _dir(root, "ladder_short")
    b = B_FAULT
    net, cc, lc = A.slice_netlist(b, "sch", where=d)
    text = net.read_text()
    lines = text.splitlines()
    segs = [i for i, l in enumerate(lines) if re.match(r"^XRS\d+\s", l, re.I)]
    if len(segs) < seg + 1:
        raise RuntimeError(f"ladder_short: {len(segs)} segment lines in {net}")
    line = lines[segs[seg]]
    if mode == "short":
        w = line.split()
        lines[segs[seg]] = f"Vshort{seg} {w[1]} {w[2]} 0"     # an exact short (no tiny R to stall the step)
    else:
        m = re.search(r"\bl=([0-9.]+)u", line)
        lines[segs[seg]] = line.replace(m.group(0), f"l={2 * float(m.group(1)):g}u")
    f = d / "slices_ladder_short.spice"
    f.write_text("\n".join(lines) + "\n")
    return dict(netlist=(f, cc, lc), segment=lines[segs[seg]])


# ---------------------------------------------------------------- run everything
def run_all(root=None, jobs: int = 2) -> dict:
    """Build every fault and the reference, run the checks (two at a time); returns each check's
    result."""
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    from ixla.sim.ngspice import run_bench
    root = Path(root or ROOT)
    sl = slice_layout(root)
    cut = slice_layout(root, spacing_cut=True)
    ip = input_pair(root)
    top = top_layout(root)
    sw = top_layout(root, swap=SWAP)
    ls = ladder_short(root)
    out = {}

    def static(netlist, tag):
        call = A.static_call(B_FAULT, "typ", f"faults_{tag}", netlist=netlist, nbis=4, ncyc=1, nraw=9)
        sim = run_bench(call[0], call[1], **call[2])
        return A.static_reduce(sim, B_FAULT, A.corner_of("typ")["vdd"], nbis=4)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fut = dict(
            drc_cut=ex.submit(run_drc, cut["gds"], cut["top"], root / "spacing_cut" / "drc"),
            drc_slice=ex.submit(run_drc, sl["gds"], sl["top"], root / "slice" / "drc"),
            lvs_pair=ex.submit(run_lvs, ip["gds"], ip["cdl"], ip["top"], root / "input_pair" / "lvs", deep=True),
            lvs_slice=ex.submit(run_lvs, sl["gds"], sl["cdl"], sl["top"], root / "slice" / "lvs", deep=True),
            lvs_top=ex.submit(run_lvs, top["gds"], top["cdl"], top["top"], root / "top" / "lvs", deep=True),
            lvs_swap=ex.submit(run_lvs, sw["gds"], sw["cdl"], sw["top"], root / "encoder_swap" / "lvs", deep=True),
            static_short=ex.submit(static, ls["netlist"], "ladder_short"),
            static_ref=ex.submit(static, None, "ladder_ref"),
        )
        for k, f in fut.items():
            out[k] = f.result()
    out["func_top"] = functional_codes(encoder_map(out["lvs_top"].extracted))
    out["func_swap"] = functional_codes(encoder_map(out["lvs_swap"].extracted))
    out["ladder_segment"] = ls["segment"]
    out["input_pair"] = ip
    return out


def main(argv=None) -> int:
    import sys
    a = sys.argv[1:] if argv is None else argv
    r = run_all(Path(a[0]) if a else None)
    caught = {
        "ladder_short (DNL/INL)": max(r["static_short"]["raw_dnl_max_lsb"], r["static_short"]["raw_inl_max_lsb"]) > 0.5,
        "input_pair (LVS)": not r["lvs_pair"].passed,
        "encoder_swap (LVS)": not r["lvs_swap"].passed,
        "encoder_swap (functional)": bool(r["func_swap"]),
        "spacing_cut (DRC)": not r["drc_cut"].passed and r["drc_slice"].passed,
    }
    for k, v in caught.items():
        print(f"{k}: {'caught' if v else 'NOT CAUGHT'}")
    return 0 if all(caught.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
