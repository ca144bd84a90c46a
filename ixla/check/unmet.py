"""The project's one list of figures not yet met: spec/unmet.yaml.

Each entry names block, row, corner, view, the measured value, the limit, why it fails and what
is planned.  The list is strict both ways: every FAIL the checker finds must be listed, and every
listed entry must still fail (`compare`).  CI prints it at the end of every run ("unmet: none"
when empty) and `make release` refuses while it holds an entry."""
from __future__ import annotations

from pathlib import Path

from ixla import SPEC
from ixla.check.spec import UNMET_FILE
from ixla.schema import read_yaml
from ixla.check.table import key
from ixla.errors import UsageError

PATH = SPEC / UNMET_FILE
ENTRY_KEYS = {"block", "row", "corner", "view", "value", "limit", "why", "plan"}


def load(path: Path | None = None) -> list[dict]:
    path = Path(path or PATH)
    d = read_yaml(path)
    if not isinstance(d, dict) or set(d) != {"unmet"} or not isinstance(d["unmet"], list):
        raise UsageError(f"{path}: must hold exactly one key 'unmet' with a list (empty: unmet: [])")
    for i, e in enumerate(d["unmet"]):
        if not isinstance(e, dict) or set(e) != ENTRY_KEYS:
            got = sorted(e) if isinstance(e, dict) else type(e).__name__
            raise UsageError(f"{path}: entry {i}: needs exactly the keys {', '.join(sorted(ENTRY_KEYS))}, got {got}")
        for k in ("why", "plan"):
            if not isinstance(e[k], str) or not e[k].strip():
                raise UsageError(f"{path}: entry {i}: '{k}' must say something")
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


def describe(entries: list[dict]) -> str:
    """The list as CI prints it: one line per (block, row) with its checks, why and plan."""
    if not entries:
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
    return "\n".join(out)
