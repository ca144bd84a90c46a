"""Each view proven in the tool that consumes it:

    lef_in_openroad   the kit's tech LEF + the cell's LEF read by OpenROAD; a one-instance
                      netlist linked, a floorplan made and the macro placed FIRM; size and pins
                      read back from OpenROAD's database
    gds_in_klayout    the GDS opened by KLayout with the kit's layer properties (sg13g2.lyp):
                      the top cell is there and every layer it uses is a named layer of the kit
    sym_in_xschem     the symbol placed in a testbench with a label on every pin and netlisted
                      by xschem with the kit's xschemrc: the instance line names the cell with
                      its pins in the subcircuit's order

Each returns what the tool reported, or raises RuntimeError naming the tool, the file and
the tool's last words.  (SPICE in ngspice and Verilog-A through openvaf/OSDI are proven by
the blocks' own benches: ixla.sim.ngspice, ixla.views.va.compile_va.)"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from ixla.kit import KitError, kit_root


def _exe(tool: str) -> str:
    exe = shutil.which(tool)
    if exe is None:
        raise KitError(f"{tool} not found on PATH")
    return exe


def _fail(tool, what, p) -> RuntimeError:
    return RuntimeError(f"{tool} on {what}: exit {p.returncode}: {(p.stdout + p.stderr).strip()[-500:]}")


def lef_in_openroad(lef: Path, cell: str, pins: list[str], workdir: Path) -> dict:
    """Place the LEF macro in a tiny floorplan; {w, h, pins: {name: sigtype}, status}."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    ref = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    conns = ", ".join(f".{p}({p})" for p in pins)
    (wd / "top.v").write_text(f"module top ({', '.join(pins)});\n  inout {', '.join(pins)};\n"
                              f"  {cell} u0 ({conns});\nendmodule\n")
    (wd / "place.tcl").write_text(f"""
read_lef {ref / 'sg13g2_tech.lef'}
read_lef {ref / 'sg13g2_stdcell.lef'}
read_lef {Path(lef).resolve()}
read_verilog top.v
link_design top
set m [[ord::get_db] findMaster {cell}]
set w [expr [$m getWidth] / 1000.0]
set h [expr [$m getHeight] / 1000.0]
initialize_floorplan -die_area "0 0 [expr $w + 40] [expr $h + 40]" -core_area "10 10 [expr $w + 30] [expr $h + 30]" -site CoreSite
place_inst -name u0 -location {{20 20}} -status FIRM
set inst [[ord::get_db_block] findInst u0]
set bb [$inst getBBox]
puts "IXLA_SIZE $w $h"
puts "IXLA_BBOX [expr ([$bb xMax] - [$bb xMin]) / 1000.0] [expr ([$bb yMax] - [$bb yMin]) / 1000.0]"
foreach t [$m getMTerms] {{ puts "IXLA_PIN [$t getName] [$t getSigType]" }}
puts "IXLA_STATUS [$inst getPlacementStatus]"
exit
""")
    p = subprocess.run([_exe("openroad"), "-no_init", "-exit", "place.tcl"], cwd=wd, capture_output=True,
                       text=True, timeout=300)
    out = p.stdout
    m = re.search(r"^IXLA_SIZE (\S+) (\S+)$", out, re.M)
    if p.returncode != 0 or not m or "IXLA_STATUS" not in out:
        raise _fail("openroad", lef, p)
    bb = re.search(r"^IXLA_BBOX (\S+) (\S+)$", out, re.M)
    return {"w": float(m.group(1)), "h": float(m.group(2)), "bbox": (float(bb.group(1)), float(bb.group(2))),
            "pins": dict(re.findall(r"^IXLA_PIN (\S+) (\S+)$", out, re.M)),
            "status": re.search(r"^IXLA_STATUS (\S+)$", out, re.M).group(1)}


def gds_in_klayout(gds: Path, cell: str) -> dict:
    """{layers: named kit layers used, unknown: (layer, datatype) pairs the kit does not name,
    bbox_um}; the GDS opened in a KLayout view with the kit's sg13g2.lyp."""
    import klayout.db as db
    import klayout.lay as lay
    lyp = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"kit layer properties missing: {lyp}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(lyp))
    ly = view.cellview(0).layout()
    if not ly.has_cell(cell):
        raise RuntimeError(f"klayout on {gds}: no cell {cell}")
    named = {}
    it = view.begin_layers()
    while not it.at_end():
        n = it.current()
        if n.source_layer >= 0:
            named[(n.source_layer, n.source_datatype)] = n.name
        it.next()
    top = ly.cell(cell)
    used = {(ly.get_info(i).layer, ly.get_info(i).datatype) for i in ly.layer_indexes()
            if not top.bbox_per_layer(i).empty()}
    b = top.dbbox()
    return {"layers": sorted(named[u] for u in used if u in named),
            "unknown": sorted(u for u in used if u not in named),
            "bbox_um": (round(b.width(), 4), round(b.height(), 4))}


def _sym_pins(text: str) -> dict[str, tuple[float, float]]:
    """{pin: (x, y)} connection points of an xschem symbol (centre of its B 5 pin box)."""
    out = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return out


def sym_in_xschem(sym: Path, cell: str, workdir: Path) -> list[str]:
    """Netlist a testbench holding the symbol, a net label `n_<pin>` on every pin; return the
    nets of the instance line in order (they must be n_<port> in the subckt's port order)."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    pins = _sym_pins(Path(sym).read_text())
    if not pins:
        raise RuntimeError(f"xschem symbol {sym}: no pins")
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{Path(sym).resolve()}}} 0 0 0 0 {{name=xdut}}"]
    for i, (pin, (x, y)) in enumerate(pins.items()):
        lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{i} sig_type=std_logic lab=n_{pin}}}")
    tb = wd / "sym_tb.sch"
    tb.write_text("\n".join(lines) + "\n")
    rc = wd / "xschemrc"
    rc.write_text(f"source {kit_root() / 'libs.tech' / 'xschem' / 'xschemrc'}\n")
    p = subprocess.run([_exe("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(wd),
                        "-N", "sym_tb.spice", str(tb)], capture_output=True, text=True, timeout=120,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    net = wd / "sym_tb.spice"
    if p.returncode != 0 or not net.is_file():
        raise _fail("xschem", sym, p)
    m = re.search(rf"^x?xdut (.*) {re.escape(cell)}\s*$", net.read_text(), re.M | re.I)
    if not m:
        raise RuntimeError(f"xschem on {sym}: no instance line of {cell} in {net}")
    return m.group(1).split()
