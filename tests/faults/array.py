"""DELIBERATE TEST BUG: the planted faults of the npn13G2 arrays (hbt_array_n<N>), each a transform
that reads a clean cell's GDS or CDL and writes a damaged copy into the calling test's folder;
LVS or DRC (the check each function names) must catch it.

    cut_emitter_strap   one unit's emitter Via2 cuts removed (its emitter floats)    LVS
    spacing_cut         a Metal2 stub one grid step (5 nm) inside M2.b from the C bus DRC: M2.b alone
    drop_unit           one unit (its PCell instance) removed: N-1 units drawn      LVS
    long_emitter        one unit's emitter window one grid step longer (0.905 µm)   LVS
    short_buses         a Metal2 bridge from the B bus to the first row's C strap   LVS
    open_bus            the top row's C strap cut off the C bus (its units detached) LVS

The item-3 damages of the CDL (one unit's le or we one grid step, two ports swapped in the
.SUBCKT line) are the shared ones of faults.common (size_step, swap_ports); SIZE_STEPS lists
those planted on the arrays.

GDS has no comment syntax, so a damaged GDS cannot open with the banner line: it carries the
banner's words as its GDS library name instead (DELIBERATE_TEST_BUG, in the LIBNAME record; no
check reads that record), and the cell keeps its name so that the checks run on it as on the
clean cell.  A damaged CDL opens with the banner comment line (faults.common.write_damaged).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ixla.blocks.array import layout as arr
from ixla.layout import tech

from faults import common as fc

LIBNAME = fc.LIBNAME
FAULT_N = 4            # the array the GDS faults are planted on (2 rows x 2 columns)
T = "tests/test_faults_array.py::"
READERS = ("units",)                 # the public function that reads, not damages

# item 3 of the array cells: N -> (device, parameter, sign) and N -> the two ports swapped
STEP = {2: ("Q1", "le", +1), 16: ("Q9", "we", -1)}
SWAP = {2: ("E", "SUB"), 16: ("B", "E")}
SIZE_STEPS = [dict(cell=f"hbt_array_n{n}", kind="hbt", param=p, sign=s) for n, (_, p, s) in STEP.items()]

_GDS_FAULTS = [         # on hbt_array_n<FAULT_N>: (fault, damage, check, test function)
    ("emitter_cut", "unit 3 of 4 (row 1, column 0) without its 12 emitter Via2 cuts: its emitter floats",
     "LVS", "test_cut_emitter_strap_fails_lvs"),
    ("spacing_cut", "a 0.5 x 1 µm Metal2 stub 0.205 µm (one 5 nm grid step inside M2.b) right of the C bus",
     "DRC: rule M2.b alone", "test_spacing_cut_fails_drc_on_m2b_alone"),
    ("unit_count", "the tile with 3 units drawn (unit 4's PCell instance removed) against a CDL of 4",
     "LVS", "test_unit_count_fails_lvs"),
    ("key_device_size", "unit 2's emitter window 5 nm longer (0.905 µm): not the kit's fixed 0.07 x 0.9 µm npn13G2",
     "LVS", "test_mis_sized_unit_fails_lvs"),
    ("net_short", "a Metal2 bridge from the B bus to row 0's C strap (C and B one net)",
     "LVS", "test_net_short_fails_lvs"),
    ("net_open", "row 1's C strap cut off the C bus: the collectors of units 3 and 4 float",
     "LVS", "test_net_open_fails_lvs"),
]


def _step_text(dev: str, param: str, sign: int) -> str:
    old = float(arr.UNIT[param].rstrip("u"))
    return f"{dev}'s {param} {old:g} -> {old + sign * fc.GRID_UM:g} µm in a copy of the CDL (layout unchanged)"


FAULTS = ([dict(cell=f"hbt_array_n{FAULT_N}", fault=f, damage=d, check=c, test=T + t) for f, d, c, t in _GDS_FAULTS]
          + [dict(cell=f"hbt_array_n{n}", fault=f"size_step_{dev}_{p}", damage=_step_text(dev, p, sg),
                  check="LVS (that device and parameter alone)", test=T + f"test_size_step_fails_lvs_on_that_alone[n{n}]")
             for n, (dev, p, sg) in STEP.items()]
          + [dict(cell=f"hbt_array_n{n}", fault="port_swap",
                  damage=f"ports {a} and {b} swapped in the .SUBCKT line of a copy of the CDL",
                  check="LVS (interface, those two ports alone)", test=T + f"test_port_swap_fails_lvs_on_those_alone[n{n}]")
             for n, (a, b) in SWAP.items()]
          + [dict(cell="hbt_array_n2", fault="port_swap",
                  damage="ports C and B swapped in the .SUBCKT line of a copy of the CDL (the kit's deck alone passes it)",
                  check="LVS (interface, those two ports alone)",
                  test="tests/test_lvs_interface.py::test_hbt_array_n2_port_swap_fails_lvs")])


# ---------------------------------------------------------------- reading and writing a copy

def _open(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    return ly, top


def _li(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    return ly.layer(*tech.layer(name, purpose))


def units(top: db.Cell) -> list[db.Instance]:
    """The unit instances (npn13G2) in the generator's slot order: rows bottom-up, each row left
    to right."""
    out = [i for i in top.each_inst() if i.cell.name == "npn13G2"]
    return sorted(out, key=lambda i: (i.trans.disp.y, i.trans.disp.x))


def _m2(top: db.Cell) -> list[db.Box]:
    ly = top.layout()
    return [s.bbox() for s in top.shapes(_li(ly, "Metal2")).each()]


def _pin(top: db.Cell, port: str) -> db.Box:
    from ixla.views.pins import cell_pins
    metal, boxes = cell_pins(top)[port]
    if len(boxes) != 1:
        raise ValueError(f"{top.name}: pin {port} has {len(boxes)} pin rectangles")
    return boxes[0]


def _c_straps(top: db.Cell) -> list[db.Box]:
    """The rows' collector straps (top-cell Metal2 boxes ending on the C bus), bottom row first."""
    cbus = _pin(top, "C")
    return sorted((b for b in _m2(top) if b != cbus and b.right == cbus.left), key=lambda b: b.bottom)


# ---------------------------------------------------------------- the faults

def cut_emitter_strap(gds: Path, cell: str, dst: Path, unit: int | None = None) -> dict:
    """DELIBERATE TEST BUG: one unit's emitter Via2 cuts removed (default unit N//2 in slot order,
    the one the former generator option cut), so its emitter pad is on no net; LVS must catch it."""
    ly, top = _open(gds, cell)
    us = units(top)
    k = len(us) // 2 if unit is None else unit
    u = arr.measure_unit(us[k].cell)
    pad = u.e_pad.transformed(us[k].trans)
    via2 = top.shapes(_li(ly, "Via2"))
    gone = [s for s in via2.each() if pad.contains(s.bbox().center())]
    if not gone:
        raise ValueError(f"{cell}: unit {k} has no Via2 on its emitter pad")
    for s in gone:
        via2.erase(s)
    return dict(gds=fc.save_gds(ly, dst), unit=k, cuts=len(gone))


def spacing_cut(gds: Path, cell: str, dst: Path) -> dict:
    """DELIBERATE TEST BUG: a 0.5 x 1 µm Metal2 stub one grid step (5 nm) closer to the C bus than
    M2.b allows, beside the bus's lower end; its facing edge is 1 µm long, so the wide-line rule
    (beyond a 1 µm run) does not apply and DRC must catch it on M2.b alone."""
    ly, top = _open(gds, cell)
    cbus = _pin(top, "C")
    s = tech.to_dbu(tech.rule("Mn_b")) - tech.to_dbu(tech.grid())
    stub = db.Box(cbus.right + s, cbus.bottom, cbus.right + s + 500, cbus.bottom + 1000)
    top.shapes(_li(ly, "Metal2")).insert(stub)
    return dict(gds=fc.save_gds(ly, dst), space_um=s * ly.dbu, stub=stub)


def drop_unit(gds: Path, cell: str, dst: Path, unit: int = -1) -> dict:
    """DELIBERATE TEST BUG: one unit's PCell instance removed (default the last in slot order), so
    the tile holds N-1 units where its CDL says N; the straps and rings drawn around it stay.
    LVS must catch it."""
    ly, top = _open(gds, cell)
    us = units(top)
    k = unit % len(us)
    us[k].delete()
    return dict(gds=fc.save_gds(ly, dst), unit=k, left=len(us) - 1)


def long_emitter(gds: Path, cell: str, dst: Path, unit: int = 1) -> dict:
    """DELIBERATE TEST BUG: one unit drawn with an emitter window one grid step (5 nm) longer
    (0.905 µm where the kit's npn13G2 is a fixed 0.07 x 0.9 µm device): that unit's instance is
    pointed at a copy of the unit cell whose EmWind shape is stretched upwards.  LVS must catch it."""
    ly, top = _open(gds, cell)
    us = units(top)
    src = us[unit].cell
    bad = src.layout().cell(src.layout().add_cell(src.name + "_long_emitter"))
    bad.copy_tree(src)
    em = bad.shapes(_li(ly, "EmWind"))
    shapes = list(em.each())
    if len(shapes) != 1:
        raise ValueError(f"npn13G2: expected one emitter window, found {len(shapes)}")
    box = shapes[0].bbox()
    g = tech.to_dbu(tech.grid())
    new = db.Box(box.left, box.bottom, box.right, box.top + g)
    em.erase(shapes[0])
    em.insert(new)
    us[unit].cell_index = bad.cell_index()
    return dict(gds=fc.save_gds(ly, dst), unit=unit, le_um=(new.height()) * ly.dbu, we_um=new.width() * ly.dbu)


def short_buses(gds: Path, cell: str, dst: Path) -> dict:
    """DELIBERATE TEST BUG: a Metal2 bridge across the gap between the B bus and the bottom row's
    collector strap, so C and B are one net; LVS must catch it."""
    ly, top = _open(gds, cell)
    bbus = _pin(top, "B")
    cs = _c_straps(top)[0]
    bridge = db.Box(bbus.right, cs.bottom, cs.left, cs.top)
    m2 = top.shapes(_li(ly, "Metal2"))
    touched = [b for b in _m2(top) if b.touches(bridge)]
    if sorted(touched, key=lambda b: b.left) != [bbus, cs]:
        raise ValueError(f"{cell}: the bridge {bridge} would touch {touched}")
    m2.insert(bridge)
    return dict(gds=fc.save_gds(ly, dst), bridge=bridge)


def open_bus(gds: Path, cell: str, dst: Path) -> dict:
    """DELIBERATE TEST BUG: the top row's collector strap cut where it joins the C bus (the Metal2
    between the row's last unit and the bus removed), so that row's collectors are on a net of
    their own; LVS must catch it."""
    ly, top = _open(gds, cell)
    cs = _c_straps(top)
    if len(cs) < 2:
        raise ValueError(f"{cell}: one row only; cutting its strap detaches every unit")
    strap = cs[-1]
    rings = [arr.measure_unit(i.cell).ring.transformed(i.trans) for i in units(top)]
    ring_right = max(r.right for r in rings if r.top > strap.bottom and r.bottom < strap.top)
    m2 = top.shapes(_li(ly, "Metal2"))
    hit = [s for s in m2.each() if s.bbox() == strap]
    m2.erase(hit[0])
    m2.insert(db.Box(strap.left, strap.bottom, ring_right, strap.top))
    return dict(gds=fc.save_gds(ly, dst), gap_um=(strap.right - ring_right) * ly.dbu)


# ---------------------------------------------------------------- the CDL damages of item 3

def size_step_cdl(cdl: Path, cell: str, dst: Path, device: str, param: str, sign: int) -> tuple[Path, dict]:
    """DELIBERATE TEST BUG: one unit's `param` one grid step off in a copy of the CDL (the layout is
    the clean one); LVS must catch it on that device and parameter alone."""
    text, rec = fc.size_step(Path(cdl).read_text(), device, param, sign)
    what = f"{device} {param} {rec['old']:g} -> {rec['new']:g} um in {cell}"
    return fc.write_damaged(dst, text, what, "LVS"), rec


def port_swap_cdl(cdl: Path, cell: str, dst: Path, a: str, b: str) -> Path:
    """DELIBERATE TEST BUG: ports a and b swapped in the .SUBCKT line of a copy of the CDL (the layout
    is the clean one); LVS's interface check must catch it on those two ports alone."""
    text = fc.swap_ports(Path(cdl).read_text(), cell, a, b)
    return fc.write_damaged(dst, text, f"ports {a} and {b} swapped in the .SUBCKT line of {cell}",
                            "LVS (interface)")
