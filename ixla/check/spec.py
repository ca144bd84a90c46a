"""The specification table (spec/<block>.yaml): load and validate it.  A malformed table is one
clear error naming the file and the row."""
from __future__ import annotations

from pathlib import Path

import yaml

from ixla import SPEC
from ixla.errors import UsageError

ROW_KEYS = {"id", "name", "unit", "kind", "brief", "limit", "condition", "corners", "bench", "measure"}


def load(block: str = "lna", path: Path | None = None) -> dict:
    path = path or SPEC / f"{block}.yaml"
    try:
        spec = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise UsageError(f"spec {path}: cannot read: {str(e).splitlines()[0]}") from None
    if not isinstance(spec, dict) or not isinstance(spec.get("rows"), list) or not spec["rows"]:
        raise UsageError(f"spec {path}: needs a non-empty 'rows' list")
    corners = spec.get("corners") or {}
    for i, r in enumerate(spec["rows"]):
        missing = ROW_KEYS - set(r or {})
        if missing:
            raise UsageError(f"spec {path}: row {i} ({(r or {}).get('id', '?')}) lacks {', '.join(sorted(missing))}")
        if r["kind"] not in ("min", "max"):
            raise UsageError(f"spec {path}: row {r['id']}: kind must be min or max")
        for k in ("brief", "limit"):
            if not isinstance(r[k], (int, float)):
                raise UsageError(f"spec {path}: row {r['id']}: {k} must be a number")
        if r["limit"] != r["brief"] and not r.get("reason"):
            raise UsageError(f"spec {path}: row {r['id']}: limit differs from the brief's figure "
                             f"without a 'reason' (docs/hand_analysis.md)")
        if r["corners"] != "all" and not isinstance(r["corners"], list):
            raise UsageError(f"spec {path}: row {r['id']}: corners must be 'all' or a list")
    spec["_path"] = str(path)
    spec["_corner_names"] = list(corners)
    return spec


def row_corners(spec: dict, row: dict) -> list[str]:
    return spec["_corner_names"] if row["corners"] == "all" else list(row["corners"])
