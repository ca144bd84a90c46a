"""Ixla: generator of signed-off SiGe HBT front-end blocks for IHP SG13G2."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IXLA_BUILD") or ROOT / "build")     # IXLA_BUILD: another build folder
BENCHES = ROOT / "benches"
SPEC = ROOT / "spec"
