"""The kit's KLayout LVS (run_lvs.py) on any GDS / top cell against a CDL netlist, and the
cell's interface: one verdict of both.

run_lvs.py exits 0 even when the netlists differ, so the outcome is read from its log (the
summary's Status / Outcome / Errors lines, which must agree), never from the exit code; the
cross-reference database (.lvsdb) is read only after a mismatch, for the devices it names.  The kit's deck pairs top-level pins by name, so a CDL whose
`.SUBCKT` line lists the right names in the wrong order matches; the interface check compares
that line, name by name and in order, with the cell's declared pinout (the port list its
symbol, LEF, Verilog-A and layout pin labels are written from), and the layout's top-level
pin labels with the same names.  LVS passes only when the kit's comparison and the interface
both pass; the run folder keeps the interface verdict in interface.json beside the deck's log.
"""
from __future__ import annotations

import json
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
    kit_match: bool = False    # the kit deck's own verdict (netlists match, no error)
    ports: dict = field(default_factory=dict)     # interface(): declared, subckt, layout, ok, problems

    def summary(self) -> str:
        dev = "; ".join(f"{d['device']} {d['status']}" + (f" ({', '.join(d['differ'])})" if d["differ"] else "")
                        for d in self.devices[:4])
        return (f"LVS {'PASS' if self.passed else 'FAIL'}: {self.outcome} ({self.errors} error(s)); "
                + ports_line(self.ports) + (f"; devices: {dev}" if dev else ""))


def ports_line(ports: dict) -> str:
    """The interface verdict with the two port lists, as the LVS summary prints it."""
    if not ports:
        return "ports NOT CHECKED"
    sub = " ".join(ports["subckt"]) if ports.get("subckt") is not None else "(no .SUBCKT line)"
    head = "ports match" if ports["ok"] else "ports DIFFER (" + "; ".join(ports["problems"]) + ")"
    return f"{head}: .SUBCKT {sub} | declared {' '.join(ports['declared'])}"


def cdl_ports(cdl_text: str, topcell: str) -> list[str] | None:
    """Port names of `.SUBCKT topcell ...` in a CDL/SPICE text, in order (continuation lines
    joined, parameters dropped); None when the text has no such line.  The cell name is
    compared without regard to case, as the kit's deck reads it."""
    text = re.sub(r"\n\+", " ", cdl_text)
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == topcell.lower():
            return [p for p in w[2:] if "=" not in p]
    return None


def interface(declared, subckt: list[str] | None, layout: set[str] | None) -> dict:
    """The interface verdict: the CDL's .SUBCKT ports must be the declared ports, same names in
    the same order; the layout's top-level pin labels the same set of names."""
    declared = list(declared)
    problems = []
    if not declared:
        problems.append("no declared pinout")
    elif len(set(declared)) != len(declared):
        problems.append("declared pinout names a port twice")
    if subckt is None:
        problems.append("the CDL has no .SUBCKT line for the cell")
    elif subckt != declared:
        if sorted(subckt) == sorted(declared):
            moved = [f"position {i + 1} {s} (declared {d})" for i, (d, s) in enumerate(zip(declared, subckt)) if d != s]
            problems.append("order differs: " + ", ".join(moved))
        else:
            extra, missing = sorted(set(subckt) - set(declared)), sorted(set(declared) - set(subckt))
            problems.append("names differ" + (f", .SUBCKT only: {' '.join(extra)}" if extra else "")
                            + (f", declared only: {' '.join(missing)}" if missing else "")
                            + ("" if extra or missing else ", a port repeated"))
    if layout is None:
        problems.append("the layout's pin labels could not be read")
    elif set(layout) != set(declared):
        extra, missing = sorted(set(layout) - set(declared)), sorted(set(declared) - set(layout))
        problems.append("layout pin labels differ" + (f", layout only: {' '.join(extra)}" if extra else "")
                        + (f", no label: {' '.join(missing)}" if missing else ""))
    return dict(declared=declared, subckt=subckt, layout=sorted(layout) if layout is not None else None,
                ok=not problems, problems=problems)


def layout_pins(gds: Path, topcell: str) -> set[str] | None:
    """Names of the top cell's pin labels (ixla.views.pins), None if the cell is not in the GDS."""
    import klayout.db as kdb
    from ixla.views.pins import cell_pins
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(topcell)
    return set(cell_pins(c)) if c is not None else None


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


# the runner's Outcome line of a comparison (run_lvs.py, evaluate_run_outcome), and the deck's own
# verdict in its log, from which the runner derives it
OUTCOME_PASS = "Comparison mode: PASS (netlists match)."
OUTCOME_FAIL = "Comparison mode: FAIL (netlists do not match)."
DECK_MATCH = "Congratulations! Netlists match."
DECK_MISMATCH = "Netlists don't match"


def parse_log(log: str) -> tuple[bool, str, str, int, int]:
    """(passed, status, outcome, errors, warnings) of the runner's log.  Passed only when the
    summary's Status is PASS, its Outcome the comparison's pass line (an Outcome line that is
    neither that nor the mismatch line fails), Errors 0, and no line of the deck's own says
    otherwise (its mismatch line, or both).  A missing or garbled summary line fails; the
    outcome then carries the reason (errors, warnings -1 when not read)."""
    why = []
    status = _field(log, "Status")
    if status not in ("PASS", "FAIL"):
        why.append("no Status line" if status is None else f"Status line not understood ({status!r})")
    outcome = _field(log, "Outcome")
    if outcome is None:
        why.append("no Outcome line (log cut short?)")
    elif outcome not in (OUTCOME_PASS, OUTCOME_FAIL):
        why.append("Outcome line not understood")
    nums = {}
    for k in ("Errors", "Warnings"):
        v = _field(log, k)
        nums[k] = int(v) if v is not None and v.isdigit() else -1
        if nums[k] < 0:
            why.append(f"no {k} line" if v is None else f"{k} line not a count ({v!r})")
    match, mismatch = DECK_MATCH in log, DECK_MISMATCH in log
    if match and mismatch:
        why.append("the deck's log says both that the netlists match and that they do not")
    elif outcome in (OUTCOME_PASS, OUTCOME_FAIL) and (match or mismatch) and match != (outcome == OUTCOME_PASS):
        why.append(f"the deck's log says the netlists {'match' if match else 'do not match'}, "
                   f"the Outcome line the opposite")
    if status in ("PASS", "FAIL") and outcome in (OUTCOME_PASS, OUTCOME_FAIL) and \
            (status == "PASS") != (outcome == OUTCOME_PASS):
        why.append("Status and Outcome lines disagree")
    passed = not why and status == "PASS" and outcome == OUTCOME_PASS and nums["Errors"] == 0
    text = (outcome or "no outcome line") + ("".join(f"; {w}" for w in why))
    return passed, status or "?", text, nums["Errors"], nums["Warnings"]


def read_interface(path: Path) -> dict:
    """The interface verdict a run folder keeps (interface.json), checked to follow from the
    port lists it records (interface() gives the same verdict); KitError (one line) when it is
    unreadable, incomplete or does not."""
    try:
        v = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise KitError(f"interface verdict {path} is not readable JSON ({str(e).splitlines()[0]})") from None
    keys = ("declared", "subckt", "layout", "ok", "problems")
    if not isinstance(v, dict) or any(k not in v for k in keys):
        raise KitError(f"interface verdict {path} lacks {', '.join(k for k in keys if not isinstance(v, dict) or k not in v)}")
    lists = [v["declared"]] + [v[k] for k in ("subckt", "layout") if v[k] is not None]
    if not all(isinstance(x, list) and all(isinstance(n, str) for n in x) for x in lists) \
            or not isinstance(v["ok"], bool) or not isinstance(v["problems"], list):
        raise KitError(f"interface verdict {path}: a port list, ok or problems of the wrong type")
    again = interface(v["declared"], v["subckt"], set(v["layout"]) if v["layout"] is not None else None)
    if (again["ok"], again["problems"]) != (v["ok"], v["problems"]):
        raise KitError(f"interface verdict {path} does not follow from its port lists "
                       f"(recorded ok={v['ok']}, the lists give ok={again['ok']})")
    return v


def read_run(run_dir: str | Path) -> tuple[bool, str, int, dict]:
    """(passed, outcome, errors, interface) of a finished run folder: the deck's log and the
    interface verdict; a folder without either, or with either unreadable, is a failure whose
    outcome says why (one line)."""
    run_dir = Path(run_dir)
    log, itf = run_dir / "run_lvs.stdout", run_dir / "interface.json"
    if not log.is_file():
        return False, f"no LVS log in {run_dir} ({log.name})", -1, {}
    passed, _, outcome, errors, _ = parse_log(log.read_text(errors="replace"))
    if not itf.is_file():
        return False, outcome + "; no interface verdict in the run folder", errors, {}
    try:
        ports = read_interface(itf)
    except KitError as e:
        return False, f"{outcome}; {e}", errors, {}
    return passed and ports["ok"], outcome, errors, ports


def extracted_netlist(run_dir: str | Path) -> Path:
    """The layout netlist the kit's deck extracted in the finished run folder `run_dir`."""
    ext = sorted(Path(run_dir).glob("*_extracted.cir"))
    if len(ext) != 1:
        raise KitError(f"{run_dir}: expected one *_extracted.cir of a finished LVS run, found {len(ext)}")
    return ext[0]


def run_lvs(gds: str | Path, cdl: str | Path, topcell: str, run_dir: str | Path, *, ports,
            extra: list[str] | None = None, timeout: float = 3600, deep: bool = False,
            layout_netlist: str | Path | None = None) -> LvsResult:
    """Compare `topcell` of `gds` against the CDL `cdl` with the kit's LVS deck in `run_dir`, and
    the CDL's .SUBCKT line and the layout's pin labels against `ports`, the cell's declared
    pinout in order (interface()); passed only when both agree.
    deep=True: hierarchical comparison (--run_mode=deep), for cells built from own sub-cells
    whose CDL holds their subckts (the flat mode names nets after the sub-cells' pin labels).
    layout_netlist: the layout netlist the deck extracted from this same GDS in an earlier run
    (extracted_netlist(that run's folder)); the deck's netlist-vs-netlist flow (run_lvs.py
    --layout_netlist) compares it with `cdl` instead of extracting the layout again, for a
    changed CDL against an unchanged layout.  The pin labels are read from `gds` either way."""
    extra = list(extra or []) + (["--run_mode=deep"] if deep and "--run_mode=deep" not in (extra or []) else [])
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    lay = [f"--layout={gds}"]
    if layout_netlist is not None:
        layout_netlist = Path(layout_netlist).resolve()
        lay = [f"--layout_netlist={layout_netlist}"]
    for f in (gds, cdl) + ((layout_netlist,) if layout_netlist is not None else ()):
        if not f.is_file():
            raise KitError(f"LVS input missing: {f}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    itf = interface(ports, cdl_ports(cdl.read_text(), topcell), layout_pins(gds, topcell))
    cmd = [kit_python(), str(lvs_script()), *lay, f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"] + (extra or [])
    p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.stdout").write_text(log)
    if "Outcome" not in log:
        raise KitError(f"run_lvs.py gave no outcome (exit {p.returncode}); see {run_dir}/run_lvs.stdout")
    kit_ok, status, outcome, errors, warnings = parse_log(log)
    (run_dir / "interface.json").write_text(json.dumps(itf, indent=1))
    ext = sorted(run_dir.glob("*_extracted.cir"))
    db_ = sorted(run_dir.glob("*.lvsdb"))
    return LvsResult(passed=kit_ok and itf["ok"], status=status, outcome=outcome, errors=errors,
                     warnings=warnings, extracted=ext[0].read_text() if ext else "", run_dir=run_dir,
                     devices=device_mismatches(db_[0]) if db_ and not kit_ok else [],
                     kit_match=kit_ok, ports=itf)


USAGE = "usage: python -m ixla.signoff.lvs GDS CDL TOPCELL RUN_DIR [--ports 'P1 P2 ...'] [--deep]"


def declared_from_symbol(gds: Path, topcell: str) -> list[str]:
    """The declared pinout as the cell's xschem symbol beside the GDS carries it (the symbol is
    written from the declared port list, in its order)."""
    from ixla.views.sym import symbol_pins
    sym = Path(gds).with_name(f"{topcell}.sym")
    if not sym.is_file():
        raise FileNotFoundError(f"no declared pinout for {topcell}: give --ports or put {sym.name} beside the GDS")
    pins = symbol_pins(sym.read_text())
    if not pins:
        raise ValueError(f"{sym}: no pins in the symbol")
    return pins


def main(argv=None) -> int:
    """python -m ixla.signoff.lvs GDS CDL TOPCELL RUN_DIR [--ports 'P1 P2 ...'] [--deep]: exit 0
    match (netlists and interface), 1 mismatch, 2 bad input.  Without --ports the declared
    pinout is read from TOPCELL.sym beside the GDS."""
    import argparse
    import sys
    from ixla.errors import UsageError

    class _P(argparse.ArgumentParser):
        def error(self, message):
            raise UsageError(f"{message}; {USAGE}")
    ap = _P(prog="python -m ixla.signoff.lvs", add_help=True)
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("topcell")
    ap.add_argument("run_dir")
    ap.add_argument("--ports", help="the cell's declared pinout, in order (spaces or commas)")
    ap.add_argument("--deep", action="store_true", help="hierarchical comparison (cells of own sub-cells)")
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    kit_python(), lvs_script()                       # a missing kit or runner is named first
    ports = (a.ports.replace(",", " ").split() if a.ports is not None
             else declared_from_symbol(Path(a.gds), a.topcell))
    r = run_lvs(a.gds, a.cdl, a.topcell, a.run_dir, ports=ports, deep=a.deep)
    print(f"{a.topcell}: {r.summary()}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.signoff.lvs", main))
