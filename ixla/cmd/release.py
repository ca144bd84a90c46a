"""Cut a release: refuse while the unmet list holds an entry or a check fails; else write the
release note from the datasheets and tag the version in git."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ixla import ROOT
from ixla.check import spec as spec_mod
from ixla.check import unmet
from ixla.check.table import key, run_check
from ixla.errors import UsageError


def add_arguments(p):
    p.add_argument("--version", required=True, help="version to tag, e.g. 0.2.0")
    p.add_argument("--results", type=Path, default=None, help="folder of result JSON files")
    p.add_argument("--unmet", type=Path, default=None, help="the unmet list (default spec/unmet.yaml)")
    p.add_argument("--dry-run", action="store_true", help="check and print the note; write and tag nothing")


def note(version: str, rows: list[dict]) -> str:
    L = [f"# Ixla {version}", "", "Every block below meets every row of its specification table at every "
         "corner and view (ixla check); the datasheets hold the figures.", "",
         "| block | checks | worst margin (row, view, corner) | datasheet |", "|---|---|---|---|"]
    for b in spec_mod.blocks():
        mine = [r for r in rows if r["block"] == b]
        spec = spec_mod.load(b)
        w = min(mine, key=lambda r: r["margin"] / max(abs(r["limit"]), 1e-12))
        ds = (spec.get("datasheet") or {}).get("path", f"docs/{b}_datasheet.md")
        L.append(f"| {b} | {len(mine)} | {w['margin']:+.3g} {w['unit']} ({w['row']}, {w['view']}, {w['corner']}) | {ds} |")
    return "\n".join(L) + "\n"


def run(args):
    entries = unmet.load(args.unmet)
    if entries:
        raise UsageError(f"release refused: the unmet list holds {len(entries)} figure(s) "
                         f"(first: {' '.join(map(str, key(entries[0])))})")
    unbuilt = unmet.load_unbuilt(args.unmet)
    if unbuilt:
        raise UsageError(f"release refused: the unmet list holds {len(unbuilt)} item(s) not built yet "
                         f"(first: {unbuilt[0]['item']})")
    rows = [r for b in spec_mod.blocks() for r in run_check(b, args.results)]
    bad = [r for r in rows if not r["pass"]]
    if bad:
        raise UsageError(f"release refused: {len(bad)} check(s) fail (first: {bad[0]['block']} {bad[0]['row']} "
                         f"{bad[0]['view']} {bad[0]['corner']}); run `make check`")
    text = note(args.version, rows)
    if args.dry_run:
        print(text)
        return 0
    tag = f"v{args.version}"
    if subprocess.run(["git", "rev-parse", "-q", "--verify", f"refs/tags/{tag}"], cwd=ROOT,
                      capture_output=True).returncode == 0:
        raise UsageError(f"release refused: tag {tag} exists")
    path = ROOT / "docs" / "releases" / f"{tag}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    subprocess.run(["git", "add", str(path)], cwd=ROOT, check=True)
    subprocess.run(["git", "commit", "-qm", f"Release {tag}", "--", str(path)], cwd=ROOT, check=True)
    subprocess.run(["git", "tag", "-a", tag, "-m", f"Ixla {tag}"], cwd=ROOT, check=True)
    print(f"released {tag}: {path}")
    return 0
