"""Generic Verilog-A view helpers: compile a .va with openvaf (its .osdi must appear, else one
error naming the tool and the file) and read SI-suffixed numbers given on the command line."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from ixla.kit import KitError
from ixla.sim.ngspice import SimError


def compile_va(va: Path, osdi: Path | None = None) -> Path:
    osdi = osdi or va.with_suffix(".osdi")
    exe = shutil.which("openvaf")
    if exe is None:
        raise KitError("openvaf not found on PATH")
    p = subprocess.run([exe, str(va), "-o", str(osdi)], capture_output=True, text=True)
    if p.returncode != 0 or not osdi.is_file():
        raise SimError(f"openvaf failed on {va}: {(p.stdout + p.stderr).strip()[-400:]}")
    return osdi



def parse_si(s: str) -> float:
    m = re.fullmatch(r"\s*([-+\d.eE]+)\s*([munpkf]?)\s*[aAvV]?\s*", str(s))
    if not m:
        raise ValueError(f"not a number: {s!r}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                                "k": 1e3, "f": 1e-15}[m.group(2)]
