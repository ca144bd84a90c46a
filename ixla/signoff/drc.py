"""The kit's full KLayout DRC deck (run_drc.py) on any GDS / top cell, density rules left out.

`run_drc(gds, topcell, run_dir)` returns a DrcResult read from the result database
(*.lyrdb): pass/fail, the total number of violations and the count per rule.  Nothing is
waived: every rule the deck reports counts.
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ixla.kit import KitError, drc_script, kit_python


@dataclass
class DrcResult:
    passed: bool
    errors: int
    by_rule: dict = field(default_factory=dict)
    run_dir: Path | None = None
    returncode: int = 0

    def summary(self) -> str:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {'PASS' if self.passed else 'FAIL'}: {self.errors} violation(s)" + (
            f" ({rules})" if rules else "")


_WORD = re.compile(r"[A-Za-z0-9_$]+")     # a category name KLayout writes without quotes


def _category_path(text: str) -> tuple[str, ...] | None:
    """The names of a category path as KLayout writes it in an item (`M1.a` quoted: `'M1.a'`;
    nested: `Metal1.'M1.a'`): words or quoted names (backslash escapes) joined by dots; None when
    the text is no such path."""
    names, i, n = [], 0, len(text)
    while True:
        if i < n and text[i] == "'":
            name, i = [], i + 1
            while i < n and text[i] != "'":
                if text[i] == "\\" and i + 1 < n:
                    i += 1
                    name.append({"t": "\t", "n": "\n", "r": "\r"}.get(text[i], text[i]))
                else:
                    name.append(text[i])
                i += 1
            if i >= n:
                return None
            names.append("".join(name))
            i += 1
        else:
            m = _WORD.match(text, i)
            if m is None:
                return None
            names.append(m.group(0))
            i = m.end()
        if i == n:
            return tuple(names)
        if text[i] != ".":
            return None
        i += 1


def _declared(categories: ET.Element, parent: tuple = ()) -> set[tuple[str, ...]]:
    """The category paths a report database declares (nested <category> in <categories>)."""
    out = set()
    for c in categories.findall("category"):
        path = parent + ((c.findtext("name") or "").strip(),)
        out.add(path)
        sub = c.find("categories")
        if sub is not None:
            out |= _declared(sub, path)
    return out


def parse_lyrdb(path: Path) -> Counter:
    """Violations per rule in a KLayout report database: one per item, keyed by its category
    ('M1.a'; a nested category by its path, 'Metal1/M1.a', each item counted once, under its own
    category).  An empty <items> section is no violation (the kit's deck writes that for a
    clean run); a missing or unreadable file, a database without its <categories> or <items>
    section, an item without a category or of a category the database does not declare is a
    KitError (one line)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"DRC result database missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise KitError(f"DRC result database {path} is not readable XML ({e}): truncated or damaged") from None
    if root.tag != "report-database":
        raise KitError(f"DRC result database {path}: root element <{root.tag}>, not <report-database>")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        raise KitError(f"DRC result database {path} has no <{'categories' if cats is None else 'items'}> section")
    declared = _declared(cats)
    if not declared:
        raise KitError(f"DRC result database {path} declares no rule (no category)")
    counts: Counter = Counter()
    for k, it in enumerate(items, 1):
        text = (it.findtext("category") or "").strip() if it.tag == "item" else None
        if not text:
            raise KitError(f"DRC result database {path}: item {k} " +
                           ("has no category" if it.tag == "item" else f"is <{it.tag}>, not <item>"))
        cat = _category_path(text)
        if cat is None or cat not in declared:
            raise KitError(f"DRC result database {path}: item {k} is of category {text}, "
                           f"{'not a category path' if cat is None else 'which the database does not declare'}")
        counts["/".join(cat)] += 1
    return counts


def read_results(dbs) -> Counter:
    """Violations per rule over several result databases (the files of one run, or a run
    folder's *.lyrdb): the counts of a rule in every file summed.  No file is a KitError."""
    if isinstance(dbs, (str, Path)):
        where = Path(dbs)
        if not where.is_dir():
            raise KitError(f"DRC run folder missing: {where}")
        dbs = sorted(where.glob("*.lyrdb"))
        if not dbs:
            raise KitError(f"no DRC result database (*.lyrdb) in {where}")
    dbs = [Path(f) for f in dbs]
    if not dbs:
        raise KitError("no DRC result database given")
    counts: Counter = Counter()
    for f in dbs:
        counts.update(parse_lyrdb(f))
    return counts


def run_drc(gds: str | Path, topcell: str, run_dir: str | Path, *, density: bool = False,
            extra: list[str] | None = None, timeout: float = 3600) -> DrcResult:
    """Run the kit's DRC on `topcell` of `gds` in `run_dir` (made afresh).  density=False adds
    --no_density (fill/density rules apply to a finished tile only)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise KitError(f"DRC input missing: {gds}")
    # the deck's `threads` (--density_thr, the runner's default os.cpu_count()) is the cores this
    # process may use; a crashed or hung run is repeated on one thread: the crashes seen were
    # SIGSEGV in the multi-threaded deep-mode deck under load, the hang its four threads spinning
    # for 16 min in the maximal runset of the filled LNA tile (15 s on another run of the same GDS).
    # The result does not depend on which run gives it (the same deck on the same GDS)
    from ixla.sim.ngspice import jobs
    n = jobs()
    for attempt, more in enumerate(([f"--density_thr={n}"], ["--density_thr=1"], ["--density_thr=1"]), 1):
        threaded = attempt == 1 and n > 1
        try:
            return _run_once(gds, topcell, run_dir, density, (extra or []) + more,
                             min(timeout, HANG_S) if threaded else timeout)
        except _Hung:
            if not threaded:
                raise KitError(f"run_drc.py still running after {timeout:.0f} s on one thread (safety stop); "
                               f"see {run_dir}") from None
        except _Crash:
            if attempt == 3:
                raise KitError(f"klayout crashed three times running the DRC deck (the last two on one "
                               f"thread); see {run_dir}/run_drc.stdout") from None


# klayout's own report of a fatal signal, or the runner's shell reporting one (exit 128 + signal)
_CRASHED = re.compile(r"Signal number|died with <Signals|non-zero exit status 1(3[0-9]|4[0-3])\b")


class _Crash(Exception):
    """KLayout died on a signal (SIGSEGV, seen under load with the deck's threads); the run is
    repeated on one thread."""


class _Hung(Exception):
    """The run did not end within its time (a multi-threaded run: HANG_S); its process group was
    killed."""


# A multi-threaded run still going after this long is taken as hung and repeated on one thread.
# The project's longest single DRC runs about 2 min on 4 threads; a hang seen spun for 16 min.
HANG_S = 1200.0


def _run_once(gds, topcell, run_dir, density, extra, timeout) -> DrcResult:
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(drc_script()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}"] + ([] if density else ["--no_density"]) + (extra or [])
    # its own session, so that a hung run's klayout (a grandchild, started by the runner's shell)
    # dies with it
    proc = subprocess.Popen(cmd, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True)
    try:
        out, err = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, err = proc.communicate()
        (run_dir / "run_drc.stdout").write_text(out + err + f"\n[ixla] killed after {timeout:.0f} s\n")
        raise _Hung() from None
    except BaseException:                     # interrupted: the runner and its klayout go too
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        raise
    p = subprocess.CompletedProcess(cmd, proc.returncode, out, err)
    (run_dir / "run_drc.stdout").write_text(p.stdout + p.stderr)
    # the runner (parallel mode) logs a deck run that failed, or a result database it could not
    # merge, and goes on with the others: their rules would be missing from the count
    lost = next((l.strip() for l in (p.stdout + p.stderr).splitlines()
                 if "generated an exception" in l or "Error parsing '" in l), None)
    if (p.returncode != 0 or lost) and _CRASHED.search(p.stdout + p.stderr):
        raise _Crash()
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        last = next((l for l in reversed((p.stdout + p.stderr).splitlines()) if l.strip()), "")
        raise KitError(f"run_drc.py wrote no result database (exit {p.returncode}: {last.strip()[:160]}); "
                       f"see {run_dir}/run_drc.stdout")
    if lost:
        raise KitError(f"run_drc.py lost a part of the deck's results ({lost[-160:]}); see {run_dir}/run_drc.stdout")
    counts = read_results(dbs)
    n = sum(counts.values())
    # the runner exits non-zero on violations; a clean database with a failing exit is a tool error
    if n == 0 and p.returncode != 0:
        raise KitError(f"run_drc.py failed (exit {p.returncode}) with no violations; see {run_dir}/run_drc.stdout")
    return DrcResult(passed=(n == 0), errors=n, by_rule=dict(counts), run_dir=run_dir,
                     returncode=p.returncode)


def main(argv=None) -> int:
    """python -m ixla.signoff.drc GDS TOPCELL RUN_DIR : exit 0 clean, 1 violations."""
    import sys
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 3:
        print("usage: python -m ixla.signoff.drc GDS TOPCELL RUN_DIR", file=sys.stderr)
        return 2
    r = run_drc(*a)
    print(f"{a[1]}: {r.summary()}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.signoff.drc", main))
