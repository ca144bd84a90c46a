"""The kit's device generators (KLayout library SG13_dev) loaded into the pip klayout module.

Primitive devices are never copied into Ixla: every build asks the kit's PCell code for them.
"""
from __future__ import annotations

import contextlib
import io
import os
import shutil
import sys
import tempfile
import threading
from functools import lru_cache

import klayout.db as db

from ixla.kit import KitError, klayout_dir

LIB = "SG13_dev"


@contextlib.contextmanager
def _quiet_fds():
    """Send file descriptors 1 and 2 to a scratch file: KLayout's C++ logger writes the kit's
    'psutil not found' warning there once per PCell module, past Python's redirects."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile() as f:
        os.dup2(f.fileno(), 1)
        os.dup2(f.fileno(), 2)
        try:
            yield f
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for fd, old in zip((1, 2), saved):
                os.dup2(old, fd)
                os.close(old)


_LOAD = threading.RLock()


def load_library() -> db.Library:
    """Register the kit's SG13_dev PCell library (once per process) and return it.  Thread-safe:
    the first load redirects the process's stdout/stderr for a moment and sets the temp folder,
    so two threads must not run it at once (device() holds the same lock)."""
    with _LOAD:
        return _load_library()


@lru_cache(maxsize=1)
def _load_library() -> db.Library:
    pydir = klayout_dir() / "python"
    for p in (pydir, pydir / "pycell4klayout-api" / "source" / "python"):
        if not p.is_dir():
            raise KitError(f"kit PCell code missing: {p}")
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    os.environ.setdefault("KLAYOUT_PATH", str(klayout_dir()))
    # The kit's loader writes each preprocessed module to <tempdir>/<name>_pre.py and deletes
    # it: two processes importing at once race on the same /tmp file (FileNotFoundError).
    # Give the import a private temp dir.  It also prints 'psutil not found' per module.
    saved = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="ixla_pycell_")
    tempfile.tempdir = private
    try:
        with contextlib.redirect_stdout(io.StringIO()), _quiet_fds() as log:
            try:
                import pya  # noqa: F401  (the klayout wheel provides it; the kit's code imports it)
                import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
            except Exception as e:
                raise KitError(f"kit PCell library failed to load: {e}") from e
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    lib = db.Library.library_by_name(LIB)
    if lib is None:
        raise KitError(f"kit PCell library {LIB} did not register")
    return lib


def new_layout() -> db.Layout:
    """An empty layout set up for the kit (1 nm database unit, technology sg13g2)."""
    load_library()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def device(layout: db.Layout, name: str, **params) -> db.Cell:
    """Instantiate the kit's PCell `name` (e.g. 'npn13G2', Nx=1, le='0.9u') in `layout`.
    Parameters are passed as the kit expects them (strings with units such as '0.9u').
    One thread at a time: every variant lands in the one shared library, through the kit's
    Python code (module state) and a redirect of sys.stdout."""
    with _LOAD:
        load_library()
        with contextlib.redirect_stdout(io.StringIO()):
            cell = layout.create_cell(name, LIB, params)
    if cell is None:
        raise KitError(f"kit PCell {LIB}.{name} could not be created with {params}")
    return cell


def param_default(name: str, param: str) -> str:
    """The kit's default value of a PCell parameter (e.g. npn13G2 'Icmax' -> '3m')."""
    decl = load_library().layout().pcell_declaration(name)
    for p in decl.get_parameters():
        if p.name == param:
            return p.default
    raise KitError(f"{LIB}.{name} has no parameter {param}")


def si(value: str) -> float:
    """'3m' -> 0.003, '0.9u' -> 9e-7."""
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    v = str(value).strip()
    if v and v[-1] in mult:
        return float(v[:-1]) * mult[v[-1]]
    return float(v)
