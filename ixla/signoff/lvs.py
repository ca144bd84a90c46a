"""The kit's KLayout LVS (run_lvs.py) on any GDS / top cell against a CDL netlist.

run_lvs.py exits 0 even when the netlists differ, so the outcome is read from its log
(the summary's Status / Outcome / Errors lines) and from the cross-reference database,
never from the exit code.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ixla.kit import KitError, kit_python, lvs_script


@dataclass
class LvsResult:
    passed: bool
    status: str            # PASS / FAIL / ? as the runner's summary says
    outcome: str           # the runner's Outcome line
    errors: int
    warnings: int
    extracted: str         # the layout netlist the deck extracted
    run_dir: Path | None = None
    devices: list = field(default_factory=list)   # device pairs not matched cleanly (device_mismatches)

    def summary(self) -> str:
        dev = "; ".join(f"{d['device']} {d['status']}" + (f" ({', '.join(d['differ'])})" if d["differ"] else "")
                        for d in self.devices[:4])
        return (f"LVS {'PASS' if self.passed else 'FAIL'}: {self.outcome} ({self.errors} error(s))"
                + (f"; devices: {dev}" if dev else ""))


def device_mismatches(lvsdb: str | Path) -> list[dict]:
    """Every device pair of the kit's cross-reference (the .lvsdb) whose status is not a clean
    match: a property mismatch (KLayout: MatchWithWarning, e.g. a width one grid step off), a
    mismatch or a device found on one side only.  Each: device (the schematic's name without its
    element letter, else the layout's), class, status, `params` (its primary parameters, from
    the schematic side when it has one), and `differ`: for a paired device, the primary
    parameters that differ, 'W 10 vs 10.005' (layout vs schematic)."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x = lvs.xref()
    out = []
    for cp in x.each_circuit_pair():
        for dp in x.each_device_pair(cp):
            status = str(dp.status())
            if status == "Match":
                continue
            a, b = dp.first(), dp.second()
            dev = b or a
            params = {pd.name: dev.parameter(pd.id()) for pd in dev.device_class().parameter_definitions()
                      if pd.is_primary}
            differ = []
            if a and b:
                for pd in a.device_class().parameter_definitions():
                    va, vb = a.parameter(pd.id()), b.parameter(pd.id())
                    if pd.is_primary and va != vb:
                        differ.append(f"{pd.name} {va:g} vs {vb:g}")
            out.append(dict(device=dev.expanded_name(), cls=dev.device_class().name, status=status, differ=differ,
                            params=params,
                            layout=a.expanded_name() if a else None, schematic=b.expanded_name() if b else None))
    return out


def _field(log: str, name: str) -> str | None:
    m = re.search(rf"\|\s*{name}\s*\|\s*(.*?)\s*\|", log)
    return m.group(1) if m else None


def parse_log(log: str) -> tuple[bool, str, str, int, int]:
    status = _field(log, "Status") or "?"
    outcome = _field(log, "Outcome") or "no outcome line"
    errors = int(_field(log, "Errors") or -1)
    warnings = int(_field(log, "Warnings") or -1)
    mismatch = "Netlists don't match" in log or "do not match" in outcome
    passed = (status == "PASS" and "netlists match" in outcome and errors == 0 and not mismatch)
    return passed, status, outcome, errors, warnings


def run_lvs(gds: str | Path, cdl: str | Path, topcell: str, run_dir: str | Path, *,
            extra: list[str] | None = None, timeout: float = 3600, deep: bool = False) -> LvsResult:
    """Compare `topcell` of `gds` against the CDL `cdl` with the kit's LVS deck in `run_dir`.
    deep=True: hierarchical comparison (--run_mode=deep), for cells built from own sub-cells
    whose CDL holds their subckts (the flat mode names nets after the sub-cells' pin labels)."""
    extra = list(extra or []) + (["--run_mode=deep"] if deep and "--run_mode=deep" not in (extra or []) else [])
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise KitError(f"LVS input missing: {f}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"] + (extra or [])
    p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.stdout").write_text(log)
    if "Outcome" not in log:
        raise KitError(f"run_lvs.py gave no outcome (exit {p.returncode}); see {run_dir}/run_lvs.stdout")
    passed, status, outcome, errors, warnings = parse_log(log)
    ext = sorted(run_dir.glob("*_extracted.cir"))
    db_ = sorted(run_dir.glob("*.lvsdb"))
    return LvsResult(passed=passed, status=status, outcome=outcome, errors=errors,
                     warnings=warnings, extracted=ext[0].read_text() if ext else "", run_dir=run_dir,
                     devices=device_mismatches(db_[0]) if db_ and not passed else [])


def main(argv=None) -> int:
    """python -m ixla.signoff.lvs GDS CDL TOPCELL RUN_DIR : exit 0 match, 1 mismatch."""
    import sys
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 4:
        print("usage: python -m ixla.signoff.lvs GDS CDL TOPCELL RUN_DIR", file=sys.stderr)
        return 2
    r = run_lvs(*a)
    print(f"{a[2]}: {r.summary()}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.signoff.lvs", main))
