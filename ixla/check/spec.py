"""The specification table of a block (spec/<block>.yaml): load it and refuse what it does not
fully understand.  Every key is checked against the schema below (unknown or missing keys, a
wrong type, a unit not in UNITS, a row naming a corner or view that is not defined); the error
is one line naming the file, the key and the problem.  The checker and the datasheet read
nothing else, so a row can never silently drop out.

Top level:
    block       the block's name (= the file's stem)
    family      optional: the block folder whose code serves it (ixla/blocks/<family>/; default
                the block itself), e.g. several chips' LNAs (spec/<chip>.yaml) served by `lna`
    title       one line for the datasheet's heading
    corners     name -> {temp, supply, and the device corners: hbt, mos, res, cap; optional bias:
                a factor on the block's bias reference, e.g. the ends of an IREF accuracy window;
                rc: the interconnect RC corner the extracted view uses there (the kit's ITF
                libs.tech/parasitics/itf/sg13g2_<rc>.itf; required on every corner of a spec
                with an `extracted` view; ixla.signoff.pex.check_rc refuses a corner whose rc
                is not the extraction's)}
    views       view -> suffix of its results file build/results/<block>_<suffix>.json
    rows        the table (ROW_KEYS; optional: scale, reason, strict, views)
    band_hz     optional [f_lo, f_hi]
    pins        optional pin -> function (datasheet's pinout)
    datasheet   optional: path, sections, plots (ixla.check.datasheet)
    pvt         optional: a full PVT matrix, the cartesian product of its axes
                    hbt, mos, res, cap   lists of device corners (an absent axis: not varied)
                    temp                 list of °C;  supply: list of factors of the nominal supply
                    rc                   [one interconnect RC corner] every matrix corner takes
                    worst                the generated record of the matrix's worst corners, a path
                                         under spec/ (e.g. worst/lna.yaml; written by the block's
                                         long form, committed); a spec that names one loads only
                                         with it: a missing or garbled record is one clear error
                Matrix corners are named by pvt_name(); a row may name any of them, and those
                and the recorded worst ones join `corners`
                (so rows with `corners: all` are checked there, and the short form runs them);
                pvt_matrix(spec) gives every corner of the matrix for the long form.
"""
from __future__ import annotations

import math
from pathlib import Path

from ixla import ROOT, SPEC
from ixla.errors import UsageError
from ixla.schema import read_yaml  # noqa: F401  (also used by ixla.check.unmet)

UNMET_FILE = "unmet.yaml"     # spec/unmet.yaml: the one list of figures not yet met (not a block)
CROSSCHECKS_FILE = "crosschecks.yaml"   # spec/crosschecks.yaml: the table of cross-checks (not a block)
NOT_BLOCKS = (UNMET_FILE, CROSSCHECKS_FILE)
TOP_REQUIRED = {"block", "title", "corners", "views", "rows"}
TOP_OPTIONAL = {"band_hz", "pins", "datasheet", "pvt"}
ROW_KEYS = {"id", "name", "unit", "kind", "limit", "condition", "corners", "bench", "measure"}
ROW_OPTIONAL = {"brief", "scale", "reason", "strict", "views"}     # no brief: the brief gives no figure (reason required)
CORNER_KEYS = {"temp", "supply"}
CORNER_OPTIONAL = {"hbt", "mos", "res", "cap", "bias", "rc"}   # bias: factor on the block's bias reference (e.g. IREF)
RC_CORNERS = ("typ", "bcs", "wcs")     # interconnect RC corners a spec may name (the kit's ITF files say which exist)
DEVICE_CORNERS = {
    "hbt": {"hbt_typ", "hbt_bcs", "hbt_wcs"},
    "mos": {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"},
    "res": {"res_typ", "res_bcs", "res_wcs"},
    "cap": {"cap_typ", "cap_bcs", "cap_wcs"},
}
UNITS = {"", "dB", "dBm", "dBc", "mA", "mW", "V", "mV", "mm2", "um2", "bit", "LSB", "MS/s", "GS/s",
         "pF", "fF", "pJ/conv-step", "ps", "ns", "cycles", "%", "per sample", "ohm"}
VIEW_NAMES = {"schematic", "extracted", "layout"}


def _schema():
    from ixla.schema import Bool, DictOf, Either, ListOf, Map, Num, Str, Word
    corner = Map({"temp": Num(-60, 175, "°C"), "supply": Num(0.5, 1.5)},
                 {**{k: Word(*sorted(v)) for k, v in DEVICE_CORNERS.items()}, "bias": Num(0.1, 10.0),
                  "rc": Word(*RC_CORNERS)})
    row = Map({"id": Str(), "name": Str(), "unit": Word(*sorted(UNITS)), "kind": Word("min", "max"),
               "limit": Num(), "condition": Str(), "corners": Either(Word("all"), ListOf(Str(), 1)),
               "bench": Str(), "measure": Str()},
              {"brief": Num(), "scale": Num(), "reason": Str(), "strict": Bool(), "views": ListOf(Word(*sorted(VIEW_NAMES)), 1)})
    panel = Map({"curves": Str(), "x": Str(), "y": Str()},
                {"x_scale": Num(), "xlabel": Str(), "title": Str(), "limit_rows": ListOf(Str()), "legend": Bool()})
    plot = Map({"file": Str(), "panels": ListOf(panel, 1)},
               {"size": ListOf(Num(1, 40), 2), "colours": DictOf(Str())})
    pvt = Map({"temp": ListOf(Num(-60, 175, "°C"), 1), "supply": ListOf(Num(0.5, 1.5), 1)},
              {**{k: ListOf(Word(*sorted(v)), 1) for k, v in DEVICE_CORNERS.items()}, "worst": Str(),
               "rc": ListOf(Word(*RC_CORNERS), 1)})
    return Map({"block": Str(), "title": Str(), "corners": DictOf(corner, 1),
                "views": DictOf(Str(), 1), "rows": ListOf(row, 1)},
               {"family": Str(), "band_hz": ListOf(Num(1.0, 1e12, "Hz"), 2), "pins": DictOf(Str()),
                "datasheet": Map({"path": Str()}, {"sections": ListOf(Str()), "plots": ListOf(plot)}),
                "pvt": pvt})


def validate(spec, path) -> dict:
    """The structure by the schema, then the cross-checks (names that must agree)."""
    from ixla.schema import validate as check_schema
    spec = check_schema(_schema(), spec, f"spec {path}")

    def bad(where, msg):
        raise UsageError(f"spec {path}: {where}: {msg}")

    if Path(path).parent.resolve() == SPEC.resolve() and Path(path).stem != spec["block"]:
        bad("block", f"{spec['block']!r} differs from the file's name")
    if set(spec["views"]) - VIEW_NAMES:
        bad("views", f"must map some of {', '.join(sorted(VIEW_NAMES))} to a results-file suffix")
    if "band_hz" in spec and (len(spec["band_hz"]) != 2 or not spec["band_hz"][0] < spec["band_hz"][1]):
        bad("band_hz", f"must be [f_lo, f_hi] with f_lo < f_hi, got {spec['band_hz']}")
    fam = spec.get("family", spec["block"])
    if not (ROOT / "ixla" / "blocks" / fam / "__init__.py").is_file():
        bad("family" if "family" in spec else "block", f"no block folder ixla/blocks/{fam}/ serves {spec['block']!r}")
    if "extracted" in spec["views"]:
        for cn, c in spec["corners"].items():
            if "rc" not in c:
                bad(f"corners.{cn}", "no 'rc': the interconnect RC corner of the extracted view at this corner "
                                     "is not stated (e.g. rc: typ)")
        if "pvt" in spec and "rc" not in spec["pvt"]:
            bad("pvt", "no 'rc': the interconnect RC corner of the matrix's extracted view is not stated (e.g. rc: [typ])")
    if len((spec.get("pvt") or {}).get("rc", [])) > 1:
        bad("pvt.rc", "one interconnect RC corner per matrix (the corner names carry no RC letter)")
    ids = [r["id"] for r in spec["rows"]]
    for i, r in enumerate(spec["rows"]):
        where = f"row {i} ({r['id']})"
        if ids.count(r["id"]) > 1:
            bad(where, "id used twice")
        if r["limit"] != r.get("brief") and not r.get("reason"):
            bad(where, "limit differs from the brief's figure (or the brief gives none) without a 'reason' (docs/)")
        rv = r.get("views", [v for v in spec["views"] if v != "layout"])
        if not rv or set(rv) - set(spec["views"]):
            bad(f"{where}.views", f"must be a list of defined views ({', '.join(spec['views'])}), got {rv!r}")
        if r["corners"] != "all":
            matrix = pvt_matrix(spec)       # a row may name any corner of the PVT matrix
            undefined = [c for c in r["corners"] if c not in spec["corners"] and c not in matrix
                         and not (c == "layout" and rv == ["layout"])]
            if undefined:
                bad(f"{where}.corners", f"corner(s) {', '.join(undefined)} not defined under 'corners'")
    ds = spec.get("datasheet") or {}
    for i, p in enumerate(ds.get("plots", [])):
        for j, q in enumerate(p["panels"]):
            unknown = set(q.get("limit_rows", [])) - set(ids)
            if unknown:
                bad(f"datasheet.plots[{i}].panels[{j}].limit_rows", f"no such row(s): {', '.join(sorted(unknown))}")
    return spec


def load(block: str = "lna", path: Path | None = None, record: bool = True) -> dict:
    """The spec table of `block` (or the file `path`), checked.  With `pvt: worst:` the recorded
    worst corners join `corners`; record=False leaves them out: only for the long form that runs
    the whole matrix and writes that record (it must run where the record is missing)."""
    if path is None and block not in blocks():
        raise UsageError(f"no block {block!r} (blocks with a spec under spec/: {', '.join(blocks()) or 'none'})")
    path = Path(path or SPEC / f"{block}.yaml")
    if not path.is_file():
        raise UsageError(f"spec {path}: no such file (blocks with a spec: {', '.join(blocks()) or 'none'})")
    spec = validate(read_yaml(path), path)
    spec["_path"] = str(path)
    spec["_worst"] = {}
    spec["_named_corners"] = list(spec["corners"])      # as written (before matrix corners join)
    if "pvt" in spec:
        matrix = pvt_matrix(spec)
        for r in spec["rows"]:
            for c in ([] if r["corners"] == "all" else r["corners"]):
                if c not in spec["corners"] and c in matrix:
                    spec["corners"][c] = matrix[c]
        if record:
            _add_worst(spec, path)
    spec["_corner_names"] = list(spec["corners"])
    return spec


# ---- the PVT matrix ----

_SHORT = {"typ": "t", "wcs": "w", "bcs": "b", "tt": "t", "ss": "s", "ff": "f", "sf": "sf", "fs": "fs"}


def pvt_name(c: dict) -> str:
    """Name of a matrix corner: one letter per device corner in the order hbt mos res cap
    (t typ/tt, w wcs, b bcs, s ss, f ff, sf, fs), then temperature and supply factor, e.g.
    `wsbb_125C_0.9V` = hbt_wcs mos_ss res_bcs cap_bcs, 125 °C, 0.9 x nominal supply."""
    dev = "".join(_SHORT[c[k].split("_", 1)[1]] for k in ("hbt", "mos", "res", "cap") if k in c)
    return f"{dev}_{c['temp']:g}C_{c['supply']:g}V"


def pvt_matrix(spec: dict) -> dict:
    """name -> corner of every point of the spec's PVT matrix ({} without `pvt`)."""
    import itertools
    pvt = spec.get("pvt")
    if not pvt:
        return {}
    axes = [k for k in ("hbt", "mos", "res", "cap") if k in pvt]
    out = {}
    for combo in itertools.product(*(pvt[k] for k in axes), pvt["temp"], pvt["supply"]):
        c = dict(zip(axes, combo[:len(axes)]), temp=combo[-2], supply=combo[-1])
        if "rc" in pvt:
            c["rc"] = pvt["rc"][0]
        out[pvt_name(c)] = c
    return out


def worst_path(spec: dict) -> Path | None:
    w = (spec.get("pvt") or {}).get("worst")
    return SPEC / w if w else None


def _brief(v) -> str:
    """A value as an error line shows it: its repr, cut to 60 characters."""
    r = repr(v)
    return r if len(r) <= 60 else r[:57] + "..."


WORST_KEYS = {"corner", "value"}            # each recorded worst: its matrix corner and the figure there
WORST_OPTIONAL = {"margin"}


def _add_worst(spec: dict, path) -> None:
    """Read the recorded worst corners (spec/<pvt.worst>): {rows: {row: {view: {corner, value[,
    margin]}}}}; each corner must be a point of the matrix, each value a finite number; add the
    corners to `corners` (names not yet defined).  A record the spec names and that is missing,
    unreadable or not of this form is one clear error (never a spec without its worst corners)."""
    wp = worst_path(spec)
    if wp is None:
        return
    fix = "regenerate it: the block's long form"
    if not wp.is_file():
        raise UsageError(f"{wp}: no such file: spec {path} names it as its PVT matrix's recorded worst corners "
                         f"(pvt.worst; {fix})")
    data = read_yaml(wp)
    matrix = pvt_matrix(spec)
    ids = {r["id"] for r in spec["rows"]}
    if not isinstance(data, dict) or set(data) != {"rows"}:
        got = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise UsageError(f"{wp}: must hold the one key rows, got {got} ({fix})")
    rows = data["rows"]
    if not isinstance(rows, dict) or not rows:
        raise UsageError(f"{wp}: rows: must map row ids to {{view: {{corner, value}}}}, got {_brief(rows)} ({fix})")
    for rid, per_view in rows.items():
        if rid not in ids:
            raise UsageError(f"{wp}: rows.{rid}: no such row in spec {path}")
        if not isinstance(per_view, dict) or not per_view:
            raise UsageError(f"{wp}: rows.{rid}: must map views to {{corner, value}}, got {_brief(per_view)}")
        for view, w in per_view.items():
            where = f"{wp}: rows.{rid}.{view}"
            if view not in spec["views"]:
                raise UsageError(f"{where}: no such view in spec {path} ({', '.join(spec['views'])})")
            if not isinstance(w, dict):
                raise UsageError(f"{where}: must be {{corner, value}}, got {_brief(w)}")
            cn = w.get("corner")
            if not isinstance(cn, str) or cn not in matrix:
                raise UsageError(f"{where}.corner: {cn!r} is not a corner of spec {path}'s pvt matrix")
            if not WORST_KEYS <= set(w) or set(w) - WORST_KEYS - WORST_OPTIONAL:
                raise UsageError(f"{where}: needs the keys corner, value (and may hold margin), got {sorted(w)}")
            for k in ("value", "margin"):
                v = w.get(k, 0.0)
                if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                    raise UsageError(f"{where}.{k}: must be a finite number, got {v!r}")
            spec["corners"].setdefault(cn, matrix[cn])
    spec["_worst"] = rows


def worst_corners(spec: dict) -> list[str]:
    """The matrix corners recorded as worst for some row (in `corners` order)."""
    names = {w["corner"] for per_view in spec.get("_worst", {}).values() for w in per_view.values()}
    return [c for c in spec["corners"] if c in names]


def blocks() -> list[str]:
    """Every block that has a spec table under spec/."""
    return sorted(p.stem for p in SPEC.glob("*.yaml") if p.name not in NOT_BLOCKS)


def row_corners(spec: dict, row: dict) -> list[str]:
    return spec["_corner_names"] if row["corners"] == "all" else list(row["corners"])


def row_views(spec: dict, row: dict) -> list[str]:
    return list(row.get("views") or [v for v in spec["views"] if v != "layout"])
