"""The project's one list of figures not yet met: spec/unmet.yaml.

Two kinds of entry.  Under `unmet:`, a figure: block, row, corner, view, the measured value, the
limit, why it fails and what is planned.  That list is strict both ways: every FAIL the checker
finds must be listed, and every listed entry must still fail (`compare`); each listed value is
the run's measured figure, within VALUE_REL/VALUE_ABS (`differ`: held where the run computed the
check; `null` where the figure was not measured).  Under `unbuilt:`,
what the briefs ask for and is not built yet (a row, cell, size, view, corner, bench or planted
fault): the item, its kind, what is missing, which brief asks for it, and `done_when`, the
observable sign that it exists (a tracked path, a row or a key of a spec table, a text gone from
or come into a tracked file); an entry whose sign shows must go (`built`).  CI prints both at the end
of every run ("unmet: none" when both are empty) and `make release` refuses while either holds
an entry."""
from __future__ import annotations

import math
from pathlib import Path

from ixla import SPEC
from ixla.check.spec import UNMET_FILE
from ixla.schema import read_yaml
from ixla.check.table import key
from ixla.errors import UsageError

PATH = SPEC / UNMET_FILE
ENTRY_KEYS = {"block", "row", "corner", "view", "value", "limit", "why", "plan"}
UNBUILT_KEYS = {"item", "kind", "missing", "brief", "done_when"}
UNBUILT_KINDS = {"row", "cell", "size", "view", "corner", "bench", "fault"}
DONE_WHEN = {"path", "spec_row", "spec_key", "text_gone", "text_in"}
VALUE_REL = 1e-3
"""How far a listed `value` may lie from the run's measured figure, relative to the larger of the
two: values are written as the datasheet prints them (4 significant digits, at most 5e-4 of the
figure off; the converter's at 5), and a re-run on the same inputs repeats the figures far closer
than that (fixed seeds, counts, not times); a figure moved by a design change more than 0.1 %
shows the listed number as stale."""
VALUE_ABS = 1e-12
"""...plus this, in the row's unit: only so a listed 0 holds a measured figure that is zero to
within rounding (e.g. -0.0 or 1e-15); far below a thousandth of any figure that fails a limit in
the tables (the smallest limit is 1e-6)."""


def _read(path: Path) -> dict:
    if not Path(path).is_file():
        raise UsageError(f"{path}: no such file (the unmet list; an empty one reads: unmet: [])")
    d = read_yaml(path)
    if not isinstance(d, dict) or set(d) - {"unbuilt"} != {"unmet"} or \
            not all(isinstance(v, list) for v in d.values()):
        raise UsageError(f"{path}: must hold the key 'unmet' with a list (empty: unmet: []) and may hold "
                         f"'unbuilt' with a list, nothing else")
    return d


def load_unbuilt(path: Path | None = None) -> list[dict]:
    """The `unbuilt:` entries, checked: exactly UNBUILT_KEYS, a known kind, text that says
    something, and one done_when sign ({path: GLOB} | {spec_row: BLOCK/ROW} | {spec_key:
    BLOCK/KEY} | {text_gone: 'FILE: TEXT'} | {text_in: 'FILE: TEXT'})."""
    path = Path(path or PATH)
    out = _read(path).get("unbuilt", [])
    for i, e in enumerate(out):
        where = f"{path}: unbuilt entry {i}"
        if not isinstance(e, dict) or set(e) != UNBUILT_KEYS:
            got = sorted(e) if isinstance(e, dict) else type(e).__name__
            raise UsageError(f"{where}: needs exactly the keys {', '.join(sorted(UNBUILT_KEYS))}, got {got}")
        if e["kind"] not in UNBUILT_KINDS:
            raise UsageError(f"{where}: kind must be one of {', '.join(sorted(UNBUILT_KINDS))}, got {e['kind']!r}")
        for k in ("item", "missing", "brief"):
            if not isinstance(e[k], str) or not e[k].strip():
                raise UsageError(f"{where}: '{k}' must say something")
        dw = e["done_when"]
        if not isinstance(dw, dict) or len(dw) != 1 or set(dw) - DONE_WHEN or not isinstance(next(iter(dw.values())), str):
            raise UsageError(f"{where}: done_when must be one of {{path: GLOB}}, {{spec_row: BLOCK/ROW}}, "
                             f"{{spec_key: BLOCK/KEY}}, {{text_gone: 'FILE: TEXT'}}, {{text_in: 'FILE: TEXT'}}, "
                             f"got {dw!r}")
        (kind, arg), = dw.items()
        if kind.startswith("text") and ": " not in arg or kind.startswith("spec") and "/" not in arg:
            form = "'FILE: TEXT'" if kind.startswith("text") else "'BLOCK/NAME'"
            raise UsageError(f"{where}: {kind} must read {form}, got {arg!r}")
    items = [e["item"] for e in out]
    dup = {x for x in items if items.count(x) > 1}
    if dup:
        raise UsageError(f"{path}: unbuilt item listed twice: {sorted(dup)[0]}")
    return out


def built(entry: dict, root: Path | None = None) -> bool:
    """True when the sign of an `unbuilt:` entry shows: the thing exists and the entry must go.
    Only what the repository tracks counts (never build/ or a venv: a fresh clone must answer
    as this one does)."""
    from ixla import ROOT
    from ixla.check import spec as spec_mod
    root = Path(root or ROOT)
    (kind, arg), = entry["done_when"].items()
    if kind == "path":
        return any(p.relative_to(root).parts[0] not in ("build", ".venv", ".venv-pex", ".git")
                   for p in root.glob(arg))
    if kind.startswith("spec"):
        block, name = arg.split("/", 1)
        if not (root / "spec" / f"{block}.yaml").is_file():
            return False
        spec = spec_mod.load(block, root / "spec" / f"{block}.yaml")
        return any(r["id"] == name for r in spec["rows"]) if kind == "spec_row" else name in spec
    f, text = arg.split(": ", 1)
    p = root / f
    present = p.is_file() and text in p.read_text()
    return present if kind == "text_in" else p.is_file() and not present


def load(path: Path | None = None) -> list[dict]:
    path = Path(path or PATH)
    d = _read(path)
    for i, e in enumerate(d["unmet"]):
        if not isinstance(e, dict) or set(e) != ENTRY_KEYS:
            got = sorted(e) if isinstance(e, dict) else type(e).__name__
            raise UsageError(f"{path}: entry {i}: needs exactly the keys {', '.join(sorted(ENTRY_KEYS))}, got {got}")
        for k in ("block", "row", "corner", "view"):
            if not isinstance(e[k], str) or not e[k]:
                raise UsageError(f"{path}: entry {i}: '{k}' must be a name, got {e[k]!r}")
        for k in ("why", "plan"):
            if not isinstance(e[k], str) or not e[k].strip():
                raise UsageError(f"{path}: entry {i}: '{k}' must say something")
        for k in ("value", "limit"):
            v = e[k]
            if (v is not None or k == "limit") and (isinstance(v, bool) or not isinstance(v, (int, float))
                                                     or not math.isfinite(v)):
                hint = " (write 1.0e3, not 1e3: YAML reads the latter as a string)" if isinstance(v, str) else ""
                what = "a finite number" + (" or null (not measured)" if k == "value" else "")
                raise UsageError(f"{path}: entry {i} ({' '.join(key(e))}): '{k}' must be {what}, got {v!r}{hint}")
    keys = [key(e) for e in d["unmet"]]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise UsageError(f"{path}: listed twice: {sorted(dup)[0]}")
    return d["unmet"]


def keys(entries: list[dict], blocks: list[str] | None = None) -> set[tuple]:
    return {key(e) for e in entries if blocks is None or e["block"] in blocks}


def compare(rows: list[dict], entries: list[dict], blocks: list[str]) -> tuple[set, set]:
    """(failing checks missing from the list, listed entries of these blocks that do not fail)."""
    failing = {key(x) for x in rows if not x["pass"]}
    listed = keys(entries, blocks)
    return failing - listed, listed - failing


def value_agrees(listed, measured) -> bool:
    """A listed value is the measured figure: both missing (None), or both numbers within
    VALUE_REL of the larger plus VALUE_ABS."""
    if listed is None or measured is None:
        return listed is None and measured is None
    return abs(listed - measured) <= VALUE_REL * max(abs(listed), abs(measured)) + VALUE_ABS


def differ(rows: list[dict], entries: list[dict], blocks: list[str]) -> tuple[list[str], list[tuple]]:
    """(one line per listed entry of these blocks whose value is not the measured figure of its
    check in `rows`, the keys of listed entries of these blocks that `rows` does not hold).  Only
    what the run computed is compared: an entry whose check is not in `rows` (a corner or view
    the run did not simulate) is returned as such, for the run that does."""
    measured = {key(x): x["value"] for x in rows}
    wrong, not_run = [], []
    for e in entries:
        if e["block"] not in blocks:
            continue
        k = key(e)
        if k not in measured:
            not_run.append(k)
        elif not value_agrees(e["value"], measured[k]):
            def show(v):
                return "missing" if v is None else format(v, ".6g")
            wrong.append(f"{' '.join(k)}: listed value {show(e['value'])}, measured {show(measured[k])} "
                         f"(beyond {VALUE_REL:g} relative): write the measured value in spec/{UNMET_FILE}")
    return wrong, not_run


def describe(entries: list[dict], unbuilt: list[dict] | None = None) -> str:
    """The list as CI prints it: one line per (block, row) with its checks, why and plan; then
    the unbuilt items, one line each."""
    unbuilt = unbuilt or []
    if not entries and not unbuilt:
        return "unmet: none"
    out = [f"unmet: {len(entries)} check(s) not yet met (spec/{UNMET_FILE})"]
    groups: dict = {}
    for e in entries:
        groups.setdefault((e["block"], e["row"], e["limit"], e["why"].strip(), e["plan"].strip()), []).append(e)
    for (block, row, limit, why, plan), es in groups.items():
        checks = ", ".join(f"{e['view']}/{e['corner']}={'missing' if e['value'] is None else format(e['value'], '.4g')}"
                           for e in es)
        out.append(f"  {block}/{row} (limit {limit:g}): {checks}")
        out.append(f"      why: {why} | plan: {plan}")
    if unbuilt:
        out.append(f"unbuilt: {len(unbuilt)} item(s) the briefs ask for, not built yet (spec/{UNMET_FILE})")
        for e in unbuilt:
            out.append(f"  [{e['kind']}] {e['item']}: {e['missing'].strip()} (brief: {e['brief'].strip()})")
    return "\n".join(out)
