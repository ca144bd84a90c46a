"""The specification table of a block (spec/<block>.yaml): load it and refuse what it does not
fully understand.  Every key is checked against the schema below (unknown or missing keys, a
wrong type, a unit not in UNITS, a row naming a corner or view that is not defined); the error
is one line naming the file, the key and the problem.  The checker and the datasheet read
nothing else, so a row can never silently drop out.

Top level:
    block       the block's name (= the file's stem)
    title       one line for the datasheet's heading
    corners     name -> {temp, supply, and the device corners: hbt, mos, res, cap}
    views       view -> suffix of its results file build/results/<block>_<suffix>.json
    rows        the table (ROW_KEYS; optional: scale, reason, strict, views)
    band_hz     optional [f_lo, f_hi]
    pins        optional pin -> function (datasheet's pinout)
    datasheet   optional: path, sections, plots (ixla.check.datasheet)
"""
from __future__ import annotations

import math
from pathlib import Path

from ixla import SPEC
from ixla.errors import UsageError
from ixla.schema import read_yaml  # noqa: F401  (also used by ixla.check.unmet)

UNMET_FILE = "unmet.yaml"     # spec/unmet.yaml: the one list of figures not yet met (not a block)
TOP_REQUIRED = {"block", "title", "corners", "views", "rows"}
TOP_OPTIONAL = {"band_hz", "pins", "datasheet"}
ROW_KEYS = {"id", "name", "unit", "kind", "brief", "limit", "condition", "corners", "bench", "measure"}
ROW_OPTIONAL = {"scale", "reason", "strict", "views"}
CORNER_KEYS = {"temp", "supply"}
CORNER_OPTIONAL = {"hbt", "mos", "res", "cap"}
DEVICE_CORNERS = {
    "hbt": {"hbt_typ", "hbt_bcs", "hbt_wcs"},
    "mos": {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"},
    "res": {"res_typ", "res_bcs", "res_wcs"},
    "cap": {"cap_typ", "cap_bcs", "cap_wcs"},
}
UNITS = {"", "dB", "dBm", "dBc", "mA", "mW", "V", "mV", "mm2", "um2", "bit", "LSB", "MS/s", "GS/s",
         "pF", "fF", "pJ/conv-step", "ps", "ns", "cycles", "%", "per sample", "ohm"}
VIEW_NAMES = {"schematic", "extracted", "layout"}


def _err(path, where, msg):
    raise UsageError(f"spec {path}: {where}: {msg}")


def _number(path, where, v) -> float:
    """A YAML number; YAML 1.1 reads `1e3` as a string, so such strings are refused by name."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        _err(path, where, f"must be a finite number, got {v!r}"
             + (" (write 1.0e3, not 1e3: YAML reads the latter as a string)" if isinstance(v, str) else ""))
    return float(v)


def _keys(path, where, d, required, optional):
    if not isinstance(d, dict):
        _err(path, where, f"must be a mapping, got {type(d).__name__}")
    unknown = set(d) - required - optional
    if unknown:
        _err(path, where, f"unknown key(s) {', '.join(sorted(map(str, unknown)))}")
    missing = required - set(d)
    if missing:
        _err(path, where, f"missing key(s) {', '.join(sorted(missing))}")


def validate(spec, path) -> dict:
    _keys(path, "top level", spec, TOP_REQUIRED, TOP_OPTIONAL)
    if not isinstance(spec["block"], str) or not spec["block"]:
        _err(path, "block", "must be a name")
    if Path(path).stem not in (spec["block"], "") and Path(path).parent.resolve() == SPEC.resolve():
        _err(path, "block", f"{spec['block']!r} differs from the file's name")
    if not isinstance(spec["title"], str):
        _err(path, "title", "must be a string")
    corners = spec["corners"]
    if not isinstance(corners, dict) or not corners:
        _err(path, "corners", "must be a non-empty mapping of corner name -> conditions")
    for name, c in corners.items():
        _keys(path, f"corners.{name}", c, CORNER_KEYS, CORNER_OPTIONAL)
        _number(path, f"corners.{name}.temp", c["temp"])
        if not -60 <= c["temp"] <= 175:
            _err(path, f"corners.{name}.temp", f"{c['temp']} °C is outside -60..175")
        if not 0.5 <= _number(path, f"corners.{name}.supply", c["supply"]) <= 1.5:
            _err(path, f"corners.{name}.supply", "is a factor of the nominal supply, 0.5..1.5")
        for k in CORNER_OPTIONAL & set(c):
            if c[k] not in DEVICE_CORNERS[k]:
                _err(path, f"corners.{name}.{k}", f"{c[k]!r} is not one of {', '.join(sorted(DEVICE_CORNERS[k]))}")
    views = spec["views"]
    if not isinstance(views, dict) or not views or set(views) - VIEW_NAMES:
        _err(path, "views", f"must map some of {', '.join(sorted(VIEW_NAMES))} to a results-file suffix")
    if "band_hz" in spec:
        b = spec["band_hz"]
        if not isinstance(b, list) or len(b) != 2:
            _err(path, "band_hz", "must be [f_lo, f_hi]")
        lo, hi = (_number(path, "band_hz", x) for x in b)
        if not 0 < lo < hi:
            _err(path, "band_hz", f"needs 0 < f_lo < f_hi, got {b}")
    if "pins" in spec and (not isinstance(spec["pins"], dict)
                           or not all(isinstance(v, str) for v in spec["pins"].values())):
        _err(path, "pins", "must map each pin to a one-line function")
    if "datasheet" in spec:
        _datasheet(path, spec)
    rows = spec["rows"]
    if not isinstance(rows, list) or not rows:
        _err(path, "rows", "needs a non-empty list")
    seen = set()
    for i, r in enumerate(rows):
        rid = (r or {}).get("id", "?") if isinstance(r, dict) else "?"
        where = f"row {i} ({rid})"
        _keys(path, where, r, ROW_KEYS, ROW_OPTIONAL)
        if rid in seen:
            _err(path, where, "id used twice")
        seen.add(rid)
        if r["kind"] not in ("min", "max"):
            _err(path, f"{where}.kind", f"must be min or max, got {r['kind']!r}")
        if r["unit"] not in UNITS:
            _err(path, f"{where}.unit", f"unknown unit {r['unit']!r} (known: {', '.join(sorted(u for u in UNITS if u))})")
        for k in ("brief", "limit"):
            _number(path, f"{where}.{k}", r[k])
        if "scale" in r:
            _number(path, f"{where}.scale", r["scale"])
        if "strict" in r and not isinstance(r["strict"], bool):
            _err(path, f"{where}.strict", "must be true or false")
        if r["limit"] != r["brief"] and not r.get("reason"):
            _err(path, where, "limit differs from the brief's figure without a 'reason' (docs/)")
        for k in ("name", "condition", "bench", "measure"):
            if not isinstance(r[k], str) or not r[k]:
                _err(path, f"{where}.{k}", "must be a non-empty string")
        rv = r.get("views", [v for v in views if v != "layout"])
        if not isinstance(rv, list) or not rv or set(rv) - set(views):
            _err(path, f"{where}.views", f"must be a list of defined views ({', '.join(views)}), got {rv!r}")
        if r["corners"] == "all":
            pass
        elif not isinstance(r["corners"], list) or not r["corners"]:
            _err(path, f"{where}.corners", "must be 'all' or a non-empty list of corner names")
        else:
            bad = [c for c in r["corners"] if c not in corners and not (c == "layout" and rv == ["layout"])]
            if bad:
                _err(path, f"{where}.corners", f"corner(s) {', '.join(map(str, bad))} not defined under 'corners'")
    return spec


def _datasheet(path, spec):
    ds = spec["datasheet"]
    _keys(path, "datasheet", ds, {"path"}, {"sections", "plots"})
    if not isinstance(ds.get("sections", []), list):
        _err(path, "datasheet.sections", "must be a list of section names")
    ids = {r.get("id") for r in spec["rows"] if isinstance(r, dict)} if isinstance(spec["rows"], list) else set()
    for i, p in enumerate(ds.get("plots", [])):
        _keys(path, f"datasheet.plots[{i}]", p, {"file", "panels"}, {"size", "colours"})
        for j, q in enumerate(p["panels"]):
            where = f"datasheet.plots[{i}].panels[{j}]"
            _keys(path, where, q, {"curves", "x", "y"}, {"x_scale", "xlabel", "title", "limit_rows", "legend"})
            bad = set(q.get("limit_rows", [])) - ids
            if bad:
                _err(path, f"{where}.limit_rows", f"no such row(s): {', '.join(sorted(bad))}")


def load(block: str = "lna", path: Path | None = None) -> dict:
    path = Path(path or SPEC / f"{block}.yaml")
    if not path.is_file():
        raise UsageError(f"spec {path}: no such file (blocks with a spec: {', '.join(blocks()) or 'none'})")
    spec = validate(read_yaml(path), path)
    spec["_path"] = str(path)
    spec["_corner_names"] = list(spec["corners"])
    return spec


def blocks() -> list[str]:
    """Every block that has a spec table under spec/."""
    return sorted(p.stem for p in SPEC.glob("*.yaml") if p.name != UNMET_FILE)


def row_corners(spec: dict, row: dict) -> list[str]:
    return spec["_corner_names"] if row["corners"] == "all" else list(row["corners"])


def row_views(spec: dict, row: dict) -> list[str]:
    return list(row.get("views") or [v for v in spec["views"] if v != "layout"])
