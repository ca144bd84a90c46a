"""Generic Verilog-A view helpers: compile a .va with openvaf (its .osdi must appear, else one
error naming the tool and the file) and read SI-suffixed numbers given on the command line.

openvaf writes object files beside its output, so it compiles into a private scratch folder
(tempfile.mkdtemp in the .osdi's folder); the .osdi is then renamed into place.  Two builds of
the same view at once never share object files, and a half-written .osdi is never seen.

    python -m ixla.views.va <file.va> -o <file.osdi>      (what `make va` runs)
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ixla.kit import KitError
from ixla.sim.ngspice import SimError


def compile_va(va: Path, osdi: Path | None = None) -> Path:
    va = Path(va).resolve()
    osdi = Path(osdi or va.with_suffix(".osdi")).resolve()
    if not va.is_file():
        raise SimError(f"openvaf: no Verilog-A file {va}")
    exe = shutil.which("openvaf")
    if exe is None:
        raise KitError("openvaf not found on PATH")
    try:
        osdi.parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=f".{osdi.stem}.openvaf.{os.getpid()}.", dir=osdi.parent))
    except OSError as e:
        raise SimError(f"openvaf: cannot create a scratch folder beside {osdi}: {e.strerror or e}") from None
    try:
        out = tmp / osdi.name
        p = subprocess.run([exe, str(va), "-o", str(out)], capture_output=True, text=True, cwd=tmp)
        msg = " ".join((p.stdout + p.stderr).split())[-400:]
        if p.returncode != 0:
            raise SimError(f"openvaf failed on {va} (exit {p.returncode}): {msg}")
        if not out.is_file() or out.stat().st_size == 0:
            raise SimError(f"openvaf exited 0 but wrote no {osdi} (compiling {va})"
                           + (f": {msg}" if msg else ""))
        os.replace(out, osdi)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return osdi


def parse_si(s: str) -> float:
    m = re.fullmatch(r"\s*([-+\d.eE]+)\s*([munpkf]?)\s*[aAvV]?\s*", str(s))
    if not m:
        raise ValueError(f"not a number: {s!r}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                                "k": 1e3, "f": 1e-15}[m.group(2)]


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.views.va",
                                 description="compile a Verilog-A file with openvaf, atomically")
    ap.add_argument("va", type=Path)
    ap.add_argument("-o", "--output", type=Path, default=None, help="the .osdi (default: beside the .va)")
    a = ap.parse_args(argv)
    try:
        compile_va(a.va, a.output)
    except (SimError, KitError) as e:
        print(f"ixla va: error: {e}", file=sys.stderr)
        return 2 if isinstance(e, KitError) else 1
    except KeyboardInterrupt:
        print("ixla va: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
