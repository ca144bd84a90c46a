"""Where the IHP SG13G2 kit lives, and one clear error when it does not."""
import os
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


def drc_script() -> Path:
    return klayout_dir() / "tech" / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return klayout_dir() / "tech" / "lvs" / "run_lvs.py"


def kit_python() -> str:
    """Python that runs the kit's run_drc.py / run_lvs.py ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise KitError("PYTHON_EXE is not set to a Python with klayout, pandas, PyYAML, docopt "
                       "(needed by the kit's run_drc.py/run_lvs.py)")
    return exe
