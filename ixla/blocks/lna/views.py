"""Views of the LNA cell lna_n<N> besides its netlists and GDS (docs/lna_views.md):

* lna_n<N>.sym  xschem symbol; pins and their order from the SPICE subckt line of lna_n<N>.spice
* lna_n<N>.lef  LEF MACRO from the GDS: SIZE = bbox, PINs on their drawn metal under the labels,
                OBS = the rest of the metal (ixla.views.lef); the GDS is built if missing
* lna_tb.sch    xschem testbench: the symbol, the stated external match as ideal L/C (xschem's
                devices/), 50 ohm ports, VCC and IREF sources, kit corner libraries, .sp with noise
(lna_n<N>.va is ixla.blocks.lna.va.)  Files go to build/cells/lna_n<N>/; the testbench a user
opens is xschem/lna_tb.sch with xschem/xschemrc (sources the kit's xschemrc).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ixla import BUILD, ROOT
from ixla.blocks.lna import benches as lb
from ixla.kit import KitError, kit_root
from ixla.blocks.lna.netlist import LnaParams, cell_name
from ixla.views import lef, pins, sym

SIDES = {"IN": "left", "IREF": "left", "OUT": "right", "VCC": "top", "GND": "bottom", "GNDRF": "bottom",
         "GNDB": "bottom"}
USES = {"VCC": "POWER", "GND": "GROUND", "GNDRF": "GROUND", "GNDB": "GROUND"}
XSCHEM_DIR = ROOT / "xschem"


def _blk(chip) -> str:
    return chip.block if chip is not None else "lna"


def _dsg(chip) -> dict:
    return chip.design if chip is not None else lb.design()


def cell_dir(n: int, chip=None) -> Path:
    return BUILD / "cells" / cell_name(n, _blk(chip))


def design_n(n: int | None = None, chip=None) -> int:
    n = n if n is not None else _dsg(chip)["params"]["n"]
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"N must be a positive integer, got {n!r}")
    return n


def spice_ports(spice: Path, cell: str) -> list[str]:
    """Port list of `.subckt <cell>` in a SPICE file."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(spice).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{spice}: no .subckt {cell}")
    return m.group(1).split()


def netlist(n: int, chip=None) -> Path:
    """The cell's SPICE netlist (written from the design if missing)."""
    sp = cell_dir(n, chip) / f"{cell_name(n, _blk(chip))}.spice"
    return sp if sp.is_file() else lb.write_cell(n, chip)


# ---------------------------------------------------------------- symbol
def sym_text(n: int, chip=None) -> str:
    name = cell_name(n, _blk(chip))
    ports = spice_ports(netlist(n, chip), name)
    p = _dsg(chip)["params"]
    text = sym.symbol(name, ports, SIDES, title=f"cascode LNA, {n} x npn13G2, IC {p['ic'] * 1e3:g} mA")
    # the cell's netlist comes from its .spice (or the Verilog-A wrapper), not from a schematic:
    # the netlister must not descend and write an empty .subckt over the included one
    return text.replace("K {type=subcircuit\n", "K {type=subcircuit\nspice_primitive=true\n", 1)


def write_sym(n: int | None = None, chip=None) -> Path:
    n = design_n(n, chip)
    out = cell_dir(n, chip) / f"{cell_name(n, _blk(chip))}.sym"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sym_text(n, chip))
    return out


# ---------------------------------------------------------------- LEF
def gds(n: int, rebuild: bool = False, chip=None) -> Path:
    """build/cells/lna_n<N>/lna_n<N>.gds (a chip's <chip>_n<N>); built from the design
    (ixla.blocks.lna.layout) when missing or older than the layout generator, the netlist
    generator or the design file."""
    path = cell_dir(n, chip) / f"{cell_name(n, _blk(chip))}.gds"
    from ixla.blocks.lna import layout as lna_layout, netlist as lna_netlist
    srcs = [Path(lna_layout.__file__), Path(lna_netlist.__file__), chip.design_path if chip is not None else lb.DESIGN]
    stale = path.is_file() and path.stat().st_mtime < max(p.stat().st_mtime for p in srcs)
    if rebuild or stale or not path.is_file():
        from ixla.blocks.lna import layout as lna
        kw = dict(_dsg(chip)["params"], n=n)
        if chip is not None and chip.block != "lna":
            kw["block"] = chip.block
        cell = lna.lna_layout(**kw)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.stem}.tmp.gds")
        cell.layout().write(str(tmp))
        os.replace(tmp, path)
    return path


def lef_text(gds_path: Path, n: int, chip=None) -> str:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_path))
    name = cell_name(n, _blk(chip))
    cell = ly.cell(name)
    if cell is None:
        raise ValueError(f"{gds_path}: no top cell {name}")
    got = pins.cell_pins(cell)
    ports = spice_ports(netlist(n, chip), name)
    if set(got) != set(ports) or any(not boxes for _, boxes in got.values()):
        raise ValueError(f"{gds_path}: GDS pins {sorted(got)} (each needs a pin shape) != subckt ports {ports}")
    return lef.library([lef.macro(cell, USES)])


def write_lef(n: int | None = None, rebuild_gds: bool = False, chip=None) -> Path:
    n = design_n(n, chip)
    out = cell_dir(n, chip) / f"{cell_name(n, _blk(chip))}.lef"
    out.write_text(lef_text(gds(n, rebuild_gds, chip), n, chip))
    return out


# ---------------------------------------------------------------- xschem testbench
def _sym_pins(text: str) -> dict[str, tuple[float, float]]:
    """{pin: (x, y)} connection points of an xschem symbol (centre of its B 5 pin box)."""
    out = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return out


def _lab(x, y, net, i, rot=0) -> str:
    if net == "GND":
        return f"C {{devices/gnd.sym}} {x:.10g} {y:.10g} 0 0 {{name=l{i} lab=GND}}"
    return f"C {{devices/lab_pin.sym}} {x:.10g} {y:.10g} {rot} 0 {{name=l{i} sig_type=std_logic lab={net}}}"


def tb_text(n: int) -> str:
    """xschem testbench of lna_n<N>: every connection made by net labels on the pins (no wires),
    so the file is generated exactly.  Two-terminal devices (devices/vsource, isource, ind, capa)
    have their pins at (0, -30) and (0, +30) unrotated.  With the design's stated package model
    the cell's pins sit on die nets d_<pin>, joined to the board nets by the package's lines in
    the code block (ixla.blocks.lna.package)."""
    from ixla.blocks.lna import package
    dsg = lb.design()
    pkg = dsg.get("package")
    name = cell_name(n)
    c = lb.spec()["corners"]["typ"]
    p = dsg["params"]
    iref = LnaParams(**dict(p, n=n)).iref
    vcc = round(dsg["vcc"] * c["supply"], 4)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    labs = []

    def two(sym_, x, y, props, top, bot):
        out.append(f"C {{devices/{sym_}}} {x} {y} 0 0 {{{props}}}")
        labs.append((x, y - 30, top))
        labs.append((x, y + 30, bot))

    # port 1 (50 ohm source) -> match -> IN
    two("vsource.sym", 0, 0, 'name=Vp1 value="dc 0 ac 1 portnum 1 z0 50"', "p1", "GND")
    node, x = "p1", 120
    for i, e in enumerate(dsg["match"]):
        last = i == len(dsg["match"]) - 1
        sym_ = "ind.sym" if e["kind"].endswith("_l") else "capa.sym"
        letter = "L" if sym_ == "ind.sym" else "C"
        val = f"{e['value']:.6g}"
        props = f"name={letter}m{i} value={val} m=1"
        if e["kind"].startswith("series"):
            nxt = "IN" if last else f"m{i}"
            two(sym_, x, 0, props, node, nxt)
            node = nxt
        else:
            two(sym_, x, 0, props, node, "GND")
            if last:
                # a shunt element last: join its node to IN with a 0 V source (ideal short)
                two("vsource.sym", x + 60, 0, f"name=Vshort{i} value=0", node, "IN")
        x += 120
    # the LNA
    stext = (cell_dir(n) / f"{name}.sym").read_text() if (cell_dir(n) / f"{name}.sym").is_file() else sym_text(n)
    sx, sy = x + 200, 0
    out.append(f"C {{{name}.sym}} {sx} {sy} 0 0 {{name=lna}}")
    sym_pins = _sym_pins(stext)
    for pin, (px, py) in sym_pins.items():
        net = package.die_net(pin, pkg) if pkg else pin
        labs.append((sx + px, sy + py, "GND" if net == "0" else net))
    # port 2, supply, reference current
    two("vsource.sym", sx + 250, 0, 'name=Vp2 value="dc 0 ac 0 portnum 2 z0 50"', "OUT", "GND")
    two("vsource.sym", sx, -250, f"name=Vcc value={vcc}", "VCC", "GND")
    two("isource.sym", sx - 150, -250, f"name=Iref value={iref:.6g}", "GND", "IREF")
    for i, (lx, ly, net) in enumerate(labs):
        out.append(_lab(lx, ly, net, i))
    corner = re.sub(r"^\.(lib|include) (\S+)", r".\1 $::MODELS_NGSPICE/\2", lb.corner_block(c), flags=re.M)
    pkg_lines = "".join(f"{x}\n" for x in package.lines(list(sym_pins), pkg)) if pkg else ""
    code = (f"** {name}: transistor-level cell (swap for the Verilog-A view: .include "
            f"$::IXLA_ROOT/build/cells/{name}/{name}_va.spice)\n"
            f".include $::IXLA_ROOT/build/cells/{name}/{name}.spice\n{corner}\n.temp {c['temp']:g}\n"
            f"{pkg_lines}"
            ".nodeset v(iref)=1.6 v(in)=0.85\n"
            ".control\nop\nprint -i(vcc)\nsp dec 20 0.05e9 20e9 1\n"
            "let s21db = db(S_2_1)\nlet s11db = db(S_1_1)\n"
            "meas sp s21_2g find s21db at=2e9\nmeas sp nf_2g find NF at=2e9\n"
            f"write lna_tb.raw\n.endc\n")
    out.append(f'C {{devices/code_shown.sym}} 0 200 0 0 {{name=SIM only_toplevel=true\n'
               f'format="tcleval( @value )"\nvalue="{code}"}}')
    out.append(f"T {{{name}: stated external input match (ideal, fixed values) from the 50 ohm port "
               f"to IN; VCC {vcc:g} V, IREF {iref * 1e6:.4g} uA (typ corner)}} 0 -400 0 0 0.4 0.4 {{}}")
    return "\n".join(out) + "\n"


XSCHEMRC = """# Ixla xschemrc: the kit's xschemrc (kit symbols, $MODELS_NGSPICE), then the LNA's build folder.
# Open the testbench:  cd xschem && xschem lna_tb.sch    (needs PDK_ROOT, PDK=ihp-sg13g2)
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {[info exists env(IXLA_ROOT)]} { set IXLA_ROOT $env(IXLA_ROOT) } else {
  set IXLA_ROOT [file normalize [file dirname [file dirname [info script]]]] }
foreach d [glob -nocomplain -type d $IXLA_ROOT/build/cells/lna_n*] { append XSCHEM_LIBRARY_PATH :$d }
set netlist_dir $IXLA_ROOT/build/xschem
"""


def write_tb(n: int | None = None, outdir: Path | None = None) -> Path:
    """Write lna_tb.sch (and xschemrc) into outdir (default xschem/); the symbol is written to
    build/cells/lna_n<N>/ first."""
    n = design_n(n)
    write_sym(n)
    out = Path(outdir or XSCHEM_DIR)
    out.mkdir(parents=True, exist_ok=True)
    (out / "xschemrc").write_text(XSCHEMRC)
    tb = out / "lna_tb.sch"
    tb.write_text(tb_text(n))
    return tb


def netlist_tb(tb: Path, outdir: Path) -> Path:
    """Netlist the testbench in batch (`xschem -n -s -q -x`) with its folder's xschemrc."""
    exe = shutil.which("xschem")
    if exe is None:
        raise KitError("xschem not found on PATH")
    kit_root()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    rc = Path(tb).parent / "xschemrc"
    p = subprocess.run([exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(outdir),
                        "-N", "lna_tb.spice", str(tb)], capture_output=True, text=True,
                       timeout=120, env=dict(os.environ, PDK="ihp-sg13g2", IXLA_ROOT=str(ROOT)))
    net = outdir / "lna_tb.spice"
    if p.returncode != 0 or not net.is_file():
        raise RuntimeError(f"xschem netlisting failed ({p.returncode}): {(p.stdout + p.stderr)[-600:]}")
    return net


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.views",
                                 description="views of lna_n<N>: sym, lef, xschem testbench")
    ap.add_argument("view", choices=["sym", "lef", "xschem"])
    ap.add_argument("--n", type=int, default=None, help="default: the design's N")
    ap.add_argument("--rebuild-gds", action="store_true")
    ap.add_argument("--outdir", default=None, help="xschem: testbench folder (default xschem/)")
    ap.add_argument("--block", default="lna", help="sym, lef: the LNA's spec block, lna (default) or a chip")
    a = ap.parse_args(argv)
    chip = None
    if a.block != "lna":
        from ixla.blocks.lna import chip as chip_mod
        chip = chip_mod.load(a.block)
    try:
        if a.view == "sym":
            print(write_sym(a.n, chip))
        elif a.view == "lef":
            print(write_lef(a.n, a.rebuild_gds, chip))
        else:
            tb = write_tb(a.n, Path(a.outdir) if a.outdir else None)
            net = netlist_tb(tb, BUILD / "xschem")
            print(f"{tb} -> {net}")
    except (ValueError, KitError, RuntimeError) as e:
        print(f"lna_views: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.lna.views", main))
