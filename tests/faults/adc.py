"""DELIBERATE TEST BUG: the planted faults of the flash converter adc_b<B> and of its leaf cells
(the comparator, the reference ladders, the gate cells, the encoders), each a transform that reads
a clean cell's GDS, CDL, netlist or Verilog-A text (or a patch applied to a copy of a generator's
source) and writes the damaged copy into the calling test's folder; the check each function names
must catch it.

Every cell to be signed off (the comparator, the ladders B = 4, 5, 6, every gate cell of the
library, the encoders B = 4, 5, 6, adc_b4 and adc_b6), on copies of its CDL (its layout the clean
one, byte for byte; lvs_damages makes both):
    size_step_cdl   one device's W or L (resistor: w or l) one    LVS: that device and parameter
                    grid step (5 nm) off, as SIZE_STEPS names it  alone
    port_swap_cdl   two ports exchanged in the cell's .SUBCKT     LVS: the interface alone
                    line, as PORT_SWAPS names them
The converter's fixed list, on adc_b4 (B_FAULT):
    drop_slice      slice 8 left out of the column: 14 drawn,     LVS
                    the CDL says 15 (the unit count)
    short_th        a Metal4 bar beside the column joining th5    LVS
                    and th6 (a net short)
    open_th         the Via4 from th9's exit up to its encoder    LVS, and the code test on the
                    track removed (a net open)                    extracted wiring
    encoder_swap    th3 and th12 wired to each other's encoder    LVS, and the code test
                    input: tests/cases/adc_encoder_swap.patch applied to a
                    copy of converter_layout.py
    spacing_cut     a Metal4 stub one grid step (5 nm) inside     DRC: M4.b alone
                    M4.b from slice 1's OUTP channel track
    ladder_short    ladder segment S4 shorted in the slice        the static transfer with the
                    array's netlist (a net short)                 trims at 0 (raw DNL/INL); no
    ladder_double   ladder segment S4 twice as long there (a      row of the table: the
                    key device mis-sized)                         calibration absorbs both
  The other key device mis-sized is adc_b4's size step (the comparator's VIP input device one
  grid step wider: LVS).  A cut emitter strap does not apply: adc_b<B> holds no HBT (MOS
  devices and rsil resistors only).
The leaf cells' Verilog-A models, on copies of the generated text:
    ladder_va_segment_2x     one segment of the ladder model at twice its resistance   the model check
    comp_va_outputs_swapped  the comparator model's OUTP and OUTN exchanged            the model check

A damaged text file opens with the banner line in its comment syntax (CDL and SPICE `*`,
Verilog-A `//`, Python `#`).  GDS has no comment syntax: a damaged GDS carries the banner's words
as its library name (DELIBERATE_TEST_BUG, the LIBNAME record, which no check reads) and keeps
its cells' names, so that the checks run on it as on the clean cell.  READERS are the functions
here that damage nothing (they read a result).
"""
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from ixla.blocks.adc import adc_benches as A
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import converter as C
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.blocks.adc import ladder as L
from ixla.layout import tech

from faults import common as fc

B_FAULT = 4            # the converter the fixed list is planted on (seconds of LVS, not minutes)
SWAP = (3, 12)         # encoder_swap: far apart, the bubble correction would mend a neighbour swap
SHORT = (5, 6)         # short_th
OPEN = 9               # open_th
DROP = 8               # drop_slice
SEGMENT = 4            # ladder_short / ladder_double: segment S4, t3-t4 (a short at S7 or S10 stalled
                       # ngspice's time step at a comparator's internal clock node)
PATCH = Path(__file__).parents[1] / "cases" / "adc_encoder_swap.patch"   # a project-written test input
LIBNAME = fc.LIBNAME
READERS = ("encoder_map", "functional_codes", "item3_problems", "step_what")

_SPECS, _TMPL = G.library()
GATES = {s.name.split("_")[1]: G.cell_name(s, _TMPL) for s in _SPECS}
COMP = comp.cell_name(comp.design())
LADDERS = {b: L.ladder_name(**L.design_params(b)) for b in (4, 5, 6)}
ENCODERS = {b: E.cell_name(b) for b in (4, 5, 6)}
CONVERTERS = {b: C.cell_name(b) for b in (4, 6)}

_TC, _TL, _TG, _T = ("tests/test_adc_comparator.py::", "tests/test_adc_ladder.py::", "tests/test_adc_gates.py::",
                     "tests/test_faults_adc.py::")


def _step(cell, device, param, sign, subckt=None, note=""):
    return dict(cell=cell, subckt=subckt, device=device, kind="mos" if device[0] == "M" else "res",
                param=param, sign=sign, note=note)


# item 3: one size step per cell (subckt: the CDL's subckt that holds the device, where the CDL
# is hierarchical) and one port swap per cell
SIZE_STEPS = [
    _step(COMP, "M3", "l", -1, note="the VRP input device"),
    _step(LADDERS[4], "RS5", "w", +1),
    _step(LADDERS[5], "RS9", "l", -1),
    _step(LADDERS[6], "RS33", "l", +1),
    _step(GATES["inv"], "MP1", "w", +1),
    _step(GATES["nand2"], "MN2", "w", -1),
    _step(GATES["nor2"], "MP2", "l", +1),
    _step(GATES["maj3n"], "MN3", "l", +1),
    _step(GATES["xor2"], "MP4", "w", -1),
    _step(GATES["dff"], "MN8", "w", +1),
    _step(GATES["clkbuf"], "MP1_1", "w", -1),                     # the first stage's (the deck sums parallel ones)
    _step(ENCODERS[4], "MP1", "w", +1, GATES["maj3n"]),
    _step(ENCODERS[5], "MN1", "l", +1, GATES["nand2"]),
    _step(ENCODERS[6], "MN4", "w", -1, GATES["xor2"]),
    _step(CONVERTERS[4], "M1", "w", +1, COMP, note="the comparator's VIP input device: a key device mis-sized"),
    _step(CONVERTERS[6], "RS20", "w", -1, C.ladder_name(6), note="a segment of the ladders"),
]
PORT_SWAPS = {
    COMP: ("VIP", "VIN"), LADDERS[4]: ("vrp", "vrn"), LADDERS[5]: ("t1", "t2"), LADDERS[6]: ("vrn", "vss"),
    GATES["inv"]: ("a", "y"), GATES["nand2"]: ("b", "y"), GATES["nor2"]: ("a", "y"), GATES["maj3n"]: ("c", "yn"),
    GATES["xor2"]: ("b", "y"), GATES["dff"]: ("d", "q"), GATES["clkbuf"]: ("a", "y"),
    ENCODERS[4]: ("t3", "t12"), ENCODERS[5]: ("clk", "d0"), ENCODERS[6]: ("d0", "d5"),
    CONVERTERS[4]: ("VIP", "VIN"), CONVERTERS[6]: ("D0", "D5"),
}
STEP = {s["cell"]: s for s in SIZE_STEPS}


def _test_of(cell: str) -> tuple[str, str]:
    """(test file::, parameter id) of the item-3 tests of `cell`."""
    if cell == COMP:
        return _TC, ""
    if cell in LADDERS.values():
        return _TL, f"[{next(b for b, n in LADDERS.items() if n == cell)}]"
    if cell in CONVERTERS.values():
        return _T, f"[{cell}]"
    return _TG, f"[{cell}]"


def step_what(s: dict) -> str:
    """The size step in words, as the damaged CDL's banner says it."""
    where = f" in subckt {s['subckt']}" if s["subckt"] else ""
    note = f" ({s['note']})" if s["note"] else ""
    return f"{s['device']}{where}{note}: {s['param']} {'+' if s['sign'] > 0 else '-'}5 nm"


def _item3(cell: str) -> list[dict]:
    f, pid = _test_of(cell)
    a, b = PORT_SWAPS[cell]
    return [dict(cell=cell, fault=f"size_step_{STEP[cell]['param']}",
                 damage=f"{step_what(STEP[cell])} in a copy of the CDL (layout unchanged)",
                 check="LVS (that device and parameter alone)", test=f + "test_size_step_fails_lvs_on_that_alone" + pid),
            dict(cell=cell, fault="port_swap", damage=f"ports {a} and {b} swapped in the .SUBCKT line of a copy of the CDL",
                 check="LVS (interface, those two ports alone)", test=f + "test_port_swap_fails_lvs_on_those_alone" + pid)]


_B4 = CONVERTERS[B_FAULT]
FAULTS = [e for c in PORT_SWAPS for e in _item3(c)] + [
    dict(cell=_B4, fault="unit_count", damage=f"slice {DROP}'s instance removed from the column: {2 ** B_FAULT - 2} "
         f"comparator slices drawn against a CDL of {2 ** B_FAULT - 1}", check="LVS", test=_T + "test_unit_count_fails_lvs"),
    dict(cell=_B4, fault="net_short", damage=f"a Metal4 bar beside the column joining th{SHORT[0]} and th{SHORT[1]}",
         check="LVS", test=_T + "test_net_short_fails_lvs"),
    dict(cell=_B4, fault="net_open", damage=f"the Via4 from th{OPEN}'s exit up to its encoder track removed",
         check="LVS; the code test on the extracted wiring", test=_T + "test_net_open_fails_lvs_and_the_code_test"),
    dict(cell=_B4, fault="encoder_swap", damage=f"th{SWAP[0]} and th{SWAP[1]} wired to each other's encoder input "
         "(a patch on a copy of the generator)", check="LVS; the code test on the extracted wiring",
         test=_T + "test_encoder_swap_fails_lvs_and_the_code_test"),
    dict(cell=_B4, fault="spacing_cut", damage="a 1 x 0.2 µm Metal4 stub 0.205 µm (one 5 nm grid step inside M4.b) "
         "above slice 1's OUTP channel track", check="DRC: rule M4.b alone", test=_T + "test_spacing_cut_fails_drc_on_m4b_alone"),
    dict(cell=_B4, fault="net_short_ladder", damage=f"ladder segment S{SEGMENT} shorted (0 V) in the slice array's netlist",
         check="static transfer with the trims at 0: raw DNL/INL above 0.5 LSB (not a spec row: calibration absorbs it)",
         test=_T + "test_ladder_faults_fail_the_raw_transfer[short]"),
    dict(cell=_B4, fault="mis_sized_ladder", damage=f"ladder segment S{SEGMENT} twice as long in the slice array's netlist",
         check="static transfer with the trims at 0: raw DNL/INL above 0.5 LSB (not a spec row: calibration absorbs it)",
         test=_T + "test_ladder_faults_fail_the_raw_transfer[double]"),
    dict(cell=LADDERS[4], fault="va_segment_2x", damage="segment S5 (t4-t5) of the Verilog-A model at twice its resistance "
         "(a copy of the generated text)", check="the model check against the cell (taps 0.1 %, R_DC 1 %)",
         test="tests/test_adc_va.py::test_ladder_fault_is_caught"),
    dict(cell=COMP, fault="va_outputs_swapped", damage="OUTP and OUTN of the Verilog-A model exchanged (a copy of the "
         "generated text)", check="the model check against the cell (every decision)",
         test="tests/test_adc_va.py::test_comparator_fault_is_caught"),
]


# ---------------------------------------------------------------- item 3: CDL copies

def _block(text: str, subckt: str) -> tuple[int, int]:
    """Line range [i, j) of `.SUBCKT subckt` ... `.ENDS` in text's lines."""
    lines = text.splitlines()
    i = [k for k, l in enumerate(lines) if l.split()[:2] and l.split()[0].lower() == ".subckt"
         and l.split()[1].lower() == subckt.lower()]
    if len(i) != 1:
        raise ValueError(f"expected one .SUBCKT {subckt}, found {len(i)}")
    j = next(k for k in range(i[0], len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends")
    return i[0], j + 1


def size_step_cdl(cdl: Path, cell: str, dst: Path) -> tuple[Path, dict]:
    """DELIBERATE TEST BUG: the size step SIZE_STEPS names for `cell` (one device's W or L one grid
    step off, inside its subckt where the CDL is hierarchical) in a copy of the CDL at dst; the
    layout is the clean one.  LVS must catch it on that device and parameter alone."""
    s = STEP[cell]
    text = Path(cdl).read_text()
    lines = text.splitlines()
    i, j = _block(text, s["subckt"] or cell)
    part, rec = fc.size_step("\n".join(lines[i:j]), s["device"], s["param"], s["sign"])
    out = "\n".join(lines[:i] + part.splitlines() + lines[j:]) + "\n"
    what = f"{s['device']} {s['param']} {rec['old']:g} -> {rec['new']:g} um in {s['subckt'] or cell}"
    return fc.write_damaged(dst, out, what, "LVS"), rec


def port_swap_cdl(cdl: Path, cell: str, dst: Path) -> Path:
    """DELIBERATE TEST BUG: the two ports PORT_SWAPS names for `cell` exchanged in the .SUBCKT line
    of a copy of the CDL at dst; the layout is the clean one.  LVS's interface check must catch
    it on those two ports alone."""
    a, b = PORT_SWAPS[cell]
    return fc.write_damaged(dst, fc.swap_ports(Path(cdl).read_text(), cell, a, b),
                            f"ports {a} and {b} swapped in the .SUBCKT line of {cell}", "LVS (interface)")


def lvs_damages(gds: Path, cdl: Path, cell: str, root: Path) -> dict:
    """DELIBERATE TEST BUG: both item-3 damages of `cell` in root/<cell>/{size_step,port_swap}/: the
    damaged CDL copy beside a byte-equal copy of the clean GDS.  LVS must catch each alone:
    {"size_step": dict(gds, cdl, record), "port_swap": dict(gds, cdl, ports)}."""
    out = {}
    for kind in ("size_step", "port_swap"):
        d = Path(root) / cell / kind
        d.mkdir(parents=True, exist_ok=True)
        g = Path(shutil.copy(gds, d / Path(gds).name))
        if kind == "size_step":
            c, rec = size_step_cdl(cdl, cell, d / Path(cdl).name)
            out[kind] = dict(gds=g, cdl=c, record=rec)
        else:
            out[kind] = dict(gds=g, cdl=port_swap_cdl(cdl, cell, d / Path(cdl).name), ports=PORT_SWAPS[cell])
    return out


def item3_problems(clean, r, made: dict, kind: str, declared, clean_gds: Path) -> list[str]:
    """What keeps the clean cell's LVS result `clean` and the damaged copy's `r` from showing
    exactly the damage `kind` of lvs_damages' record `made`: the clean cell passes; the copy fails
    on that damage and nothing else; the copy's layout is the clean one byte for byte (DRC and the
    benches read the clean cell, so they cannot be what caught it); its CDL opens with the banner."""
    out = [] if clean.passed else [f"the clean cell fails LVS: {clean.summary()}"]
    if kind == "size_step":
        out += fc.size_mismatch_problems(r, made["record"])
    else:
        out += fc.port_swap_problems(r, declared, *made["ports"])
    if not fc.same_file(made["gds"], clean_gds):
        out.append(f"{made['gds']} is not the clean layout {clean_gds}")
    if not Path(made["cdl"]).read_text().startswith(f"* {fc.BANNER}"):
        out.append(f"{made['cdl']} does not open with the banner line")
    return out


# ---------------------------------------------------------------- the converter's layout (GDS copies)

def _gds_edit(gds: Path, dst: Path, edit) -> dict:
    """Read the clean GDS, apply edit(layout, top cell) -> dict, write the copy at dst."""
    ly = db.Layout()
    ly.read(str(gds))
    info = edit(ly, ly.top_cell()) or {}
    return dict(info, gds=fc.save_gds(ly, dst))


def _layer(ly, name: str) -> int:
    return ly.layer(*tech.layer(name))


def _slices(ly) -> list:
    """The slice instances of the column, slice 1 (lowest) first."""
    core = ly.cell(C.core_name(B_FAULT))
    return sorted((i for i in core.each_inst() if i.cell.name == C.slice_name()), key=lambda i: i.bbox().bottom)


def _th(ly, k: int) -> db.Box:
    from ixla.views.pins import cell_pins
    return cell_pins(ly.cell(C.core_name(B_FAULT)))[f"th{k}"][1][0]


def drop_slice(gds: Path, dst: Path, k: int = DROP) -> dict:
    """DELIBERATE TEST BUG: slice k's instance removed from the column of adc_b4 (its ladder taps,
    exits and lines stay drawn): 2^B - 2 comparator slices where the CDL says 2^B - 1.  LVS must
    catch it."""
    def edit(ly, top):
        s = _slices(ly)
        if len(s) != 2 ** B_FAULT - 1:
            raise ValueError(f"expected {2 ** B_FAULT - 1} slices, found {len(s)}")
        s[k - 1].delete()
        return dict(slice=k, left=len(s) - 1)
    return _gds_edit(gds, dst, edit)


def short_th(gds: Path, dst: Path, a: int = SHORT[0], b: int = SHORT[1]) -> dict:
    """DELIBERATE TEST BUG: a 0.2 µm Metal4 bar along the column's th exits from th<a>'s to
    th<b>'s (a net short: two slices' outputs on one net).  LVS must catch it."""
    def edit(ly, top):
        pa, pb = _th(ly, a), _th(ly, b)
        x = pa.right - 300                        # inside the exits' 0.5 um pin stubs
        bar = db.Box(x - 100, min(pa.bottom, pb.bottom), x + 100, max(pa.top, pb.top))
        m4 = _layer(ly, "Metal4")
        near = db.Region(top.begin_shapes_rec_touching(m4, bar.enlarged(210, 210))).merged()
        lines = sorted(round(p.bbox().center().y) for p in near.each())
        if lines != sorted([pa.center().y, pb.center().y]):
            raise ValueError(f"the bar {bar} would come near Metal4 other than th{a}'s and th{b}'s exits: {lines}")
        top.shapes(m4).insert(bar)
        return dict(nets=(f"th{a}", f"th{b}"), bar=bar)
    return _gds_edit(gds, dst, edit)


def open_th(gds: Path, dst: Path, k: int = OPEN) -> dict:
    """DELIBERATE TEST BUG: the Via4 that takes th<k> from its Metal4 exit up to its Metal5 track
    in the encoder channel removed (a net open: slice k's output reaches no encoder input).  LVS
    must catch it, and the code test on the extracted wiring."""
    def edit(ly, top):
        p = _th(ly, k)
        vias = top.shapes(_layer(ly, "Via4"))
        hit = [s for s in vias.each() if s.bbox().center().y == p.center().y and s.bbox().left > p.right]
        if len(hit) != 1:
            raise ValueError(f"th{k}: expected one Via4 on its exit's line, found {len(hit)}")
        box = hit[0].bbox()
        vias.erase(hit[0])
        return dict(net=f"th{k}", via=box)
    return _gds_edit(gds, dst, edit)


def spacing_cut(gds: Path, dst: Path) -> dict:
    """DELIBERATE TEST BUG: a 1 x 0.2 µm Metal4 stub in the free Metal4 row above slice 1's OUTP
    channel track (at the comparator's OUTP pin height), its lower edge one grid step (5 nm)
    closer to the track's upper edge than M4.b allows; two narrow lines and 1 µm of facing edge,
    so the wide-line rule M4.e does not apply.  DRC must catch it on M4.b alone."""
    from ixla.views.pins import cell_pins

    def edit(ly, top):
        s1 = _slices(ly)[0]
        if s1.trans.is_mirror():
            raise ValueError("slice 1 is expected upright")
        outp = cell_pins(ly.cell(COMP))["OUTP"][1][0]            # the comparator sits at the slice's origin
        y = outp.top + tech.to_dbu(tech.rule("Mn_b")) - tech.to_dbu(tech.grid())
        stub = db.Box(84000, y, 85000, y + tech.to_dbu(tech.rule("Mn_a"))).transformed(s1.trans)
        top.shapes(_layer(ly, "Metal4")).insert(stub)
        return dict(stub=stub, space_um=(tech.to_dbu(tech.rule("Mn_b")) - tech.to_dbu(tech.grid())) * ly.dbu)
    return _gds_edit(gds, dst, edit)


def encoder_swap(src: Path, root: Path) -> dict:
    """DELIBERATE TEST BUG: PATCH applied to a copy of converter_layout.py in root (never to the
    checkout), imported from there, and adc_b4 built with it: th3 and th12 wired to each other's
    encoder input.  LVS must catch it, and the code test on the extracted wiring.  The patched
    copy opens with the banner line; a patch that no longer applies is an error."""
    root = Path(root)
    rel = Path("ixla/blocks/adc/converter_layout.py")
    (root / rel).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(src, root / rel)
    p = subprocess.run(["patch", "--no-backup-if-mismatch", "-p1", "-F0", "-d", str(root), "-i", str(PATCH)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{PATCH.name} does not apply to {src}: {p.stdout}{p.stderr}")
    if not (root / rel).read_text().startswith(f"# {fc.BANNER}"):
        raise RuntimeError(f"the patched copy does not open with the banner line: {root / rel}")
    spec = importlib.util.spec_from_file_location("adc_encoder_swap_layout", root / rel)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    from ixla.layout.leafkit import new_layout
    ly = new_layout()
    c = mod.top_cell(B_FAULT, ly)
    return dict(gds=fc.save_gds(ly, root / f"{c.name}.gds"), source=root / rel, swap=SWAP)


# ---------------------------------------------------------------- the code test of the extracted wiring

def encoder_map(extracted: str, b: int = B_FAULT) -> dict[int, int]:
    """From the LVS-extracted netlist of adc_b<B>: slice k's output th<k> drives encoder input
    t<j> -> {k: j} (0: no encoder input)."""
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
    by_net = {v: p for p, v in zip(pins[enc], inst[enc])}
    out = {}
    for k in range(1, 2 ** b):
        p = by_net.get(cnet.get(f"th{k}"))
        out[k] = int(p[1:]) if p and p.startswith("t") and p[1:].isdigit() else 0
    return out


def functional_codes(mapping: dict[int, int], b: int = B_FAULT) -> list[tuple[int, int]]:
    """The code test of the extracted wiring: every input level c (0 .. 2^B - 1) as the
    comparators' thermometer, through the wiring `mapping` into the encoder's logic; the
    (expected, got) pairs that differ."""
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


# ---------------------------------------------------------------- the slice array's netlist

def _ladder_segment(root: Path, seg: int, mode: str) -> dict:
    root = Path(root)
    net, cc, lc = A.slice_netlist(B_FAULT, "sch", where=root / "clean")
    lines = net.read_text().splitlines()
    hit = [i for i, l in enumerate(lines) if l.split()[:1] == [f"XRS{seg}"]]
    if len(hit) != 1:
        raise ValueError(f"expected one line of segment XRS{seg} in {net}, found {len(hit)}")
    line = lines[hit[0]]
    w = line.split()
    if mode == "short":
        lines[hit[0]] = f"Vshort{seg} {w[1]} {w[2]} 0"     # an exact short (no tiny R to stall the step)
        what = f"ladder segment S{seg} ({w[1]}-{w[2]}) shorted by a 0 V source"
    else:
        m = re.search(r"\bl=([0-9.]+)u", line)
        lines[hit[0]] = line.replace(m.group(0), f"l={2 * float(m.group(1)):g}u")
        what = f"ladder segment S{seg} ({w[1]}-{w[2]}) twice as long"
    f = fc.write_damaged(root / mode / f"slices_ladder_{mode}.spice", "\n".join(lines) + "\n", what,
                         "the static transfer with the trims at 0")
    return dict(netlist=(f, cc, lc), clean=(net, cc, lc), segment=lines[hit[0]], was=line)


def ladder_short(root: Path, seg: int = SEGMENT) -> dict:
    """DELIBERATE TEST BUG: segment `seg` of the ladder shorted (a 0 V source in its place) in a
    copy of the slice array's netlist (both ladders use the one subckt: both are shorted there).
    The static transfer with the trims at 0 must catch it (raw DNL/INL above 0.5 LSB); the
    foreground calibration absorbs it (the error is inside the trim range)."""
    return _ladder_segment(root, seg, "short")


def ladder_double(root: Path, seg: int = SEGMENT) -> dict:
    """DELIBERATE TEST BUG: segment `seg` of the ladder twice as long (twice the resistance) in a
    copy of the slice array's netlist.  The static transfer with the trims at 0 must catch it;
    the calibration absorbs it."""
    return _ladder_segment(root, seg, "double")


# ---------------------------------------------------------------- Verilog-A model texts

def _replace_once(text: str, old: str, new: str) -> str:
    if text.count(old) != 1:
        raise ValueError(f"expected {old!r} once in the model text, found {text.count(old)}")
    return text.replace(old, new)


def ladder_va_segment_2x(text: str, lo: str, hi: str) -> str:
    """DELIBERATE TEST BUG: the ladder model's segment between taps lo and hi at twice its
    resistance, in a copy of the generated Verilog-A text (opening with the banner line).  The
    model check against the cell must catch it."""
    line = f"I({lo}, {hi}) <+ V({lo}, {hi}) / r;"
    return fc.banner(f"segment {lo}-{hi} of the ladder model at twice its resistance", "the model check", "//") \
        + _replace_once(text, line, line.replace("/ r;", "/ (2 * r);"))


def comp_va_outputs_swapped(text: str) -> str:
    """DELIBERATE TEST BUG: the comparator model's output decision inverted (OUTP and OUTN
    exchanged), in a copy of the generated Verilog-A text (opening with the banner line).  The
    model check against the cell must catch it."""
    old = "w = 0.5 * (1 + tanh((V(z) - 0.5) / 0.02));"
    return fc.banner("OUTP and OUTN of the comparator model exchanged", "the model check", "//") \
        + _replace_once(text, old, old.replace("(1 + tanh", "(1 - tanh"))
