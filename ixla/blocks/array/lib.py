"""Merge the per-N array cells into libraries under build/lib/: one GDS (gdstk: KLayout's
context cell dropped, clashing child cells renamed per array), one SPICE library, one CDL,
one LEF, the symbols folder and the Verilog-A files."""
from __future__ import annotations

import shutil
from pathlib import Path

from ixla import BUILD
from ixla.layout.sheet import merge
from ixla.views.lef import library

LIB = BUILD / "lib"
NAME = "hbt_arrays"


def cell_dirs(ns, cells: Path) -> list[Path]:
    out = []
    for n in ns:
        d = cells / f"hbt_array_n{n}"
        if not (d / f"{d.name}.gds").is_file():
            raise FileNotFoundError(f"{d}/{d.name}.gds missing: build it first (make array N={n})")
        out.append(d)
    return out


def merge_gds(dirs: list[Path], out: Path, top: str | None = None, gap_um: float = 10.0) -> Path:
    """One GDS holding every array (ixla.layout.sheet.merge: child cells prefixed with the
    array's name).  With `top`, also a cell of that name placing every array in a row (for the
    merged DRC run)."""
    return merge([(d / f"{d.name}.gds", d.name) for d in dirs], out, top, gap_um, lib_name="ixla_hbt_arrays")


def merge_text(dirs: list[Path], ext: str, out: Path, header: str) -> Path:
    parts = [header] + [(d / f"{d.name}.{ext}").read_text() for d in dirs]
    out.write_text("\n".join(parts))
    return out


def merge_all(ns, cells: Path = BUILD / "cells", lib: Path = LIB) -> dict[str, Path]:
    dirs = cell_dirs(ns, cells)
    lib.mkdir(parents=True, exist_ok=True)
    out = {"gds": merge_gds(dirs, lib / f"{NAME}.gds")}
    out["spice"] = merge_text(dirs, "spice", lib / f"{NAME}.spice",
                              "* npn13G2 arrays (ixla): include after the kit's .lib cornerHBT.lib")
    out["cdl"] = merge_text(dirs, "cdl", lib / f"{NAME}.cdl", "* npn13G2 arrays (ixla): LVS netlists")
    out["lef"] = lib / f"{NAME}.lef"
    out["lef"].write_text(library([(d / f"{d.name}.lef").read_text() for d in dirs]))
    sym = lib / "symbols"
    sym.mkdir(exist_ok=True)
    for d in dirs:
        shutil.copy(d / f"{d.name}.sym", sym / f"{d.name}.sym")
    va = lib / "veriloga"
    vas = [d / f"{d.name}.va" for d in dirs if (d / f"{d.name}.va").is_file()]
    if vas:
        va.mkdir(exist_ok=True)
        for f in vas:
            shutil.copy(f, va / f.name)
        out["va"] = va
    out["symbols"] = sym
    return out
