"""Cross-checks: a reported figure against the same figure measured a second, independent way.

A `Pair` holds one figure at one corner as the primary bench and reducer give it and as a second
method (another analysis, bench or reducer on the same netlist) gives it, with the tolerance the
two must agree within and why.  Tolerances come in three kinds:

  abs    |primary - second| <= tol              (dB, dBm, bit, LSB, V: figures on a log scale or
                                                 with a natural unit of error)
  rel    |primary - second| <= tol * |second|   (currents, powers, capacitances)
  ratio  max(p/s, s/p) <= tol, both > 0         (rates spanning decades: p_meta)

A figure that is missing (None), not a number or not finite on either side never agrees (the
line says "missing"); a tolerance that is not a finite number above 0 (a ratio's: at least 1) is
refused when the Pair is made.  Each block's cross-checks return lists of Pairs; `assert_agree`
fails with one line per pair that disagrees, when it is given none, and when a figure it is told
to expect has no pair.  The table of every cross-check (figure, primary method, second method,
tolerance, test) is data: spec/crosschecks.yaml, rendered to docs/crosschecks.md by `make
crosschecks-doc`; `load_table` refuses a table it cannot read whole (one line naming it).
"""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field

KINDS = ("abs", "rel", "ratio")


def _real(v) -> float | None:
    """v as a float when it is a real number (not a bool), else None: a missing figure."""
    if isinstance(v, bool) or not isinstance(v, numbers.Real):
        return None
    return float(v)


@dataclass(frozen=True)
class Pair:
    figure: str                  # the spec row's measure (or a datasheet figure's key)
    corner: str
    primary: float
    second: float
    tol: float
    kind: str = "abs"            # abs | rel | ratio (module docstring)
    unit: str = ""
    why: str = ""                # what the tolerance covers (model differences, sampling error)
    view: str = "sch"
    extra: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"cross-check {self.figure}: kind must be one of {KINDS}, got {self.kind!r}")
        t = _real(self.tol)
        if t is None or not math.isfinite(t) or not t > 0:
            raise ValueError(f"cross-check {self.figure}: tolerance must be a finite number > 0, got {self.tol!r}")
        if self.kind == "ratio" and t < 1:
            raise ValueError(f"cross-check {self.figure}: a ratio tolerance is a factor >= 1, got {self.tol!r}")

    @property
    def error(self) -> float:
        """The disagreement in the tolerance's own terms (compare with tol); inf where either
        figure is missing, not a number or not finite."""
        p, s = _real(self.primary), _real(self.second)
        if p is None or s is None or not (math.isfinite(p) and math.isfinite(s)):
            return math.inf
        if self.kind == "abs":
            return abs(p - s)
        if self.kind == "rel":
            return abs(p - s) / abs(s) if s != 0 else (0.0 if p == 0 else math.inf)
        if p <= 0 or s <= 0:
            return math.inf
        return max(p / s, s / p)

    @property
    def ok(self) -> bool:
        return self.error <= self.tol

    def line(self) -> str:
        tol = {"abs": f"+-{self.tol:g} {self.unit}".rstrip(), "rel": f"+-{100 * self.tol:g} %",
               "ratio": f"within a factor {self.tol:g}"}[self.kind]
        err = {"abs": f"{self.error:.4g} {self.unit}".rstrip(), "rel": f"{100 * self.error:.3g} %",
               "ratio": f"factor {self.error:.3g}"}[self.kind]
        verdict = "agree" if self.ok else "DISAGREE"

        def fig(v):
            x = _real(v)
            return f"missing ({v!r})" if x is None else f"{x:.6g}"
        return (f"{self.figure} ({self.view}, {self.corner}): primary {fig(self.primary)} vs second "
                f"{fig(self.second)} {self.unit}: off by {err}, tolerance {tol}: {verdict}")


def failures(pairs) -> list[str]:
    return [p.line() for p in pairs if not p.ok]


def assert_agree(pairs, expect=()) -> None:
    """Raise AssertionError naming every pair outside its tolerance (none given is an error too:
    a cross-check that compared nothing has checked nothing), and every figure of `expect`
    (a figure, or (figure, corner)) that no pair holds."""
    pairs = list(pairs)
    if not pairs:
        raise AssertionError("cross-check compared no figures")
    have = {p.figure for p in pairs} | {(p.figure, p.corner) for p in pairs}
    missing = [e for e in expect if (tuple(e) if isinstance(e, (list, tuple)) else e) not in have]
    bad = [f"{e if isinstance(e, str) else ' at '.join(e)}: no pair (the figure was not compared)"
           for e in missing] + failures(pairs)
    if bad:
        raise AssertionError("cross-check failed:\n  " + "\n  ".join(bad))


def worst_corner(results: dict, measure: str, kind: str, corners=None) -> str:
    """The corner whose figure `measure` is worst for a spec row of `kind` (min: lowest, max:
    highest) among `results` ({corner: {figure: value}}), limited to `corners` if given (a
    corner `results` does not hold is not among them).  A corner whose figure was not measured
    (absent, None, not a number or not finite) is where the row's check fails: it is the worst,
    the first such corner in the given order (`corners`, else `results`')."""
    if kind not in ("min", "max"):
        raise ValueError(f"worst_corner: kind must be min or max, got {kind!r}")
    cs = [c for c in (corners or results) if c in results]
    if not cs:
        raise KeyError(f"no corner of {list(corners or results)} in the results to judge {measure} at")

    def value(c):
        v = results[c].get(measure) if isinstance(results[c], dict) else None
        v = _real(v)
        return v if v is not None and math.isfinite(v) else None
    gone = [c for c in cs if value(c) is None]
    if gone:
        return gone[0]
    pick = min if kind == "min" else max
    return pick(cs, key=value)


# ---------------------------------------------------------------- layout area, a second reader
AREA_TOL = 1e-6           # mm2 abs: a 5 nm grid step per edge is ~1e-9 mm2; x2 of 0.02 mm2 is 2e-2
AREA_WHY = ("the same GDS read by gdstk: both bounding boxes are the drawn extent on the database grid; "
            "a factor 2 (or width for height squared) is far outside")


def gds_bbox_um(gds, top: str) -> tuple[float, float]:
    """Width and height (µm) of cell `top` in the GDS file as gdstk reads it (a reader independent
    of KLayout's): the bounding box of its polygons, paths, labels and references."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    cell = next((c for c in lib.cells if c.name == top), None)
    if cell is None:
        raise KeyError(f"{gds}: no cell {top}")
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = lib.unit / 1e-6
    return (x1 - x0) * scale, (y1 - y0) * scale


def area_pairs(area_mm2: float, gds, top: str, corner: str = "layout", tol: float = AREA_TOL) -> list[Pair]:
    """A reported area (mm², KLayout's bounding box of the cell) against gdstk's reading of the GDS."""
    w, h = gds_bbox_um(gds, top)
    return [Pair("area", corner, area_mm2, w * h * 1e-6, tol, "abs", "mm2", AREA_WHY, "layout", {"bbox_um": [w, h]})]


# ---------------------------------------------------------------- the table (spec/crosschecks.yaml)
def load_table(path=None) -> dict:
    """spec/crosschecks.yaml (or `path`), checked: every check a mapping with its lists (blocks,
    figures, views), its texts (primary, second, tolerance, test) and tests named
    tests/FILE.py::NAME; every section list a mapping.  Else one line naming the file."""
    import re

    from ixla import SPEC
    from ixla.schema import read_yaml
    from ixla.errors import UsageError
    p = path or SPEC / "crosschecks.yaml"
    d = read_yaml(p)          # a missing or unreadable file, a YAML error: one line naming it
    if not isinstance(d, dict) or not isinstance(d.get("checks"), dict) or not isinstance(d.get("sections"), dict) \
            or not d["checks"]:
        raise UsageError(f"{p}: needs the maps `checks` (not empty) and `sections`")
    lists = ("blocks", "figures", "views")
    texts = ("primary", "second", "tolerance", "test")
    for cid, c in d["checks"].items():
        if not isinstance(c, dict):
            raise UsageError(f"{p}: check {cid}: must map {', '.join(lists + texts)} to their values, "
                             f"got {repr(c)[:60]}")
        miss = [k for k in lists + texts if k not in c]
        if miss:
            raise UsageError(f"{p}: check {cid} lacks {', '.join(miss)}")
        for k in lists:
            if not isinstance(c[k], list) or not c[k] or not all(isinstance(x, str) and x.strip() for x in c[k]):
                raise UsageError(f"{p}: check {cid}: {k} must be a list of names, got {repr(c[k])[:60]}")
        for k in texts:
            if not isinstance(c[k], str) or not c[k].strip():
                raise UsageError(f"{p}: check {cid}: {k} must say something, got {repr(c[k])[:60]}")
        for t in [c["test"], *(c.get("planted") or [])]:
            if not isinstance(t, str) or not re.fullmatch(r"tests/\S+\.py::\w+", t):
                raise UsageError(f"{p}: check {cid}: a test must read tests/FILE.py::NAME, got {t!r}")
    for doc, secs in d["sections"].items():
        if not isinstance(secs, dict):
            raise UsageError(f"{p}: sections.{doc}: must map the datasheet's sections to what checks them, "
                             f"got {repr(secs)[:60]}")
    return d


def render(table: dict) -> str:
    """docs/crosschecks.md: one row per figure and block group, then each datasheet section and
    what checks its figures."""
    L = ["*Generated by `make crosschecks-doc` from spec/crosschecks.yaml.*",
         "# Cross-checks: every reported figure measured a second way",
         "",
         "Each figure a datasheet reports is measured by its primary bench and reducer and again by an "
         "independent second method on the same netlist, at the typical corner and at the row's worst "
         "corner (short form in `make test`); the two must agree within the tolerance stated.  A planted "
         "reducer error (a factor of 2, a sign flip, min for max) makes the cross-check fail: each test "
         "file plants its own (the `planted` column).  Tolerance kinds: abs |p − s| ≤ tol; rel "
         "|p − s| ≤ tol·|s|; ratio max(p/s, s/p) ≤ tol (ixla/check/crosscheck.py).",
         "",
         "| figure | blocks | views | primary method | second method | tolerance | corners | test | planted |",
         "|---|---|---|---|---|---|---|---|---|"]
    def cell(x) -> str:                                   # a table cell: no pipe of its own
        return str(x).replace("|", "\\|")
    for cid, c in table["checks"].items():
        figs = ", ".join(f"`{cell(f)}`" for f in c["figures"])
        L.append(f"| {figs} | {', '.join(c['blocks'])} | {', '.join(c['views'])} | {cell(c['primary'])} | "
                 f"{cell(c['second'])} | {cell(c['tolerance'])} | {cell(c.get('corners', 'typ + worst'))} | "
                 f"`{c['test']}` | {', '.join(f'`{t}`' for t in c.get('planted', [])) or '—'} |")
    if table.get("unbuilt"):
        L += ["", "## Not cross-checked yet", "",
              "Views whose figures no second method checks yet; each stands in spec/unmet.yaml (`unbuilt`).", "",
              "| block | views | unmet entry |", "|---|---|---|"]
        L += [f"| {b} | {', '.join(u['views'])} | {u['item']} |" for b, u in table["unbuilt"].items()]
    L += ["", "## Datasheet sections", "",
          "Every section of every datasheet, and what checks its figures (`rows`: the specification "
          "table's rows, each in the table above).", "",
          "| datasheet | section | checked by |", "|---|---|---|"]
    for doc, secs in table["sections"].items():
        for sec, v in secs.items():
            if v == "rows":
                what = "the specification rows above"
            elif isinstance(v, dict) and "none" in v:
                what = f"no measured figure: {v['none']}"
            elif isinstance(v, dict) and "unbuilt" in v:
                what = f"**not cross-checked yet**: {v['unbuilt']} (spec/unmet.yaml)"
            else:
                what = ", ".join(f"{x}" for x in (v if isinstance(v, list) else [v]))
            L.append(f"| {doc} | {sec} | {what} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    """python -m ixla.check.crosscheck doc [OUT]: render spec/crosschecks.yaml to docs/crosschecks.md."""
    import sys

    from ixla import ROOT
    from ixla.errors import UsageError
    a = sys.argv[1:] if argv is None else argv
    if not a or a[0] != "doc" or len(a) > 2:
        print("usage: python -m ixla.check.crosscheck doc [OUT]", file=sys.stderr)
        return 2
    out = a[1] if len(a) > 1 else ROOT / "docs" / "crosschecks.md"
    try:
        text = render(load_table())
    except UsageError as e:
        print(f"crosscheck: {e}", file=sys.stderr)
        return 2
    from ixla.sim.ngspice import write_atomic
    write_atomic(out, text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
