"""Ixla: generator of signed-off SiGe HBT front-end blocks for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BENCHES = ROOT / "benches"
SPEC = ROOT / "spec"
