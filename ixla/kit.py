"""Where the IHP SG13G2 kit lives, and one clear error when it does not."""
import os
import subprocess
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The process kit (or a tool from it) is missing or unusable."""


def kit_root() -> Path:
    """Return $PDK_ROOT/ihp-sg13g2, or raise KitError with one line saying what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: export PDK_ROOT=<dir holding ihp-sg13g2>")
    kit = Path(root) / KIT_NAME
    if not (kit / "libs.tech").is_dir():
        raise KitError(f"kit not found: {kit}/libs.tech does not exist (is PDK_ROOT right?)")
    return kit


def ngspice_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice"


def spiceinit() -> Path:
    p = ngspice_dir() / ".spiceinit"
    if not p.is_file():
        raise KitError(f"kit's ngspice .spiceinit missing: {p}")
    return p


def klayout_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout"


def _deck(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit deck missing: {path}")
    return path


def drc_script() -> Path:
    return _deck(klayout_dir() / "tech" / "drc" / "run_drc.py")


def lvs_script() -> Path:
    return _deck(klayout_dir() / "tech" / "lvs" / "run_lvs.py")


KIT_PYTHON_MODULES = ("klayout.db", "pandas", "yaml", "docopt")


@lru_cache(maxsize=None)
def _python_ok(exe: str) -> str:
    """'' when `exe` imports what the kit's runners need, else the first module it lacks."""
    code = ("import importlib,sys\nfor m in sys.argv[1:]:\n"
            "    try: importlib.import_module(m)\n    except Exception: print(m); break")
    p = subprocess.run([exe, "-c", code, *KIT_PYTHON_MODULES], capture_output=True, text=True, timeout=120)
    return p.stdout.strip() if p.returncode == 0 else f"(it fails to start: {p.stderr.strip()[-120:]})"


def kit_python() -> str:
    """Python that runs the kit's run_drc.py / run_lvs.py ($PYTHON_EXE), checked to import
    klayout, pandas, PyYAML and docopt."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise KitError("PYTHON_EXE is not set: name a Python with klayout, pandas, PyYAML, docopt "
                       "(for the kit's run_drc.py/run_lvs.py)")
    if not Path(exe).is_file() or not os.access(exe, os.X_OK):
        raise KitError(f"PYTHON_EXE={exe} is not an executable file")
    missing = _python_ok(exe)
    if missing:
        raise KitError(f"PYTHON_EXE={exe} cannot import {missing} (the kit's run_drc.py/run_lvs.py need "
                       f"{', '.join(KIT_PYTHON_MODULES)})")
    return exe
