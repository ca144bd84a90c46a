"""The stage table `make` prints at its end: one stage per make target whose recipe ran (its
recipe lines' wall and CPU seconds, from mk/timed.sh's log), longest first, and the total.

    python -m ixla.make_times LOG PID   -> the table of make PID's run (since its START line)

The log holds lines "PID target start end cpu-s exit" and "PID START time" (written when make
first reads the Makefile); a run's lines are those of its PID after its last START."""
from __future__ import annotations

import sys
from pathlib import Path

from ixla.sim.ngspice import jobs


def read(log: Path, pid: str) -> tuple[float | None, list[tuple[str, float, float, float, int]]]:
    """(the run's start time, its recipe lines (target, start, end, cpu, exit))."""
    t0, rows = None, []
    for line in Path(log).read_text().splitlines():
        w = line.split()
        if not w or w[0] != pid:
            continue
        if len(w) == 3 and w[1] == "START":
            t0, rows = float(w[2]), []
        elif len(w) == 6:
            rows.append((w[1], float(w[2]), float(w[3]), float(w[4]), int(w[5])))
    return t0, rows


def table(t0: float | None, rows: list, end: float | None = None) -> list[str]:
    stages: dict = {}
    for target, a, b, cpu, rc in rows:
        s = stages.setdefault(target, [0.0, 0.0, 0])
        s[0] += b - a
        s[1] += cpu
        s[2] = s[2] or rc
    start = t0 if t0 is not None else min((a for _, a, _, _, _ in rows), default=0.0)
    stop = end if end is not None else max((b for _, _, b, _, _ in rows), default=start)
    wall = max(stop - start, 1e-9)
    out = [f"{'stage (make target)':52s} {'seconds':>8s} {'share':>6s} {'CPU s':>8s}"]
    for target, (w, c, rc) in sorted(stages.items(), key=lambda kv: -kv[1][0]):
        name = target if len(target) <= 52 else "..." + target[-49:]
        out.append(f"{name:52s} {w:8.0f} {100 * w / wall:5.1f}% {c:8.0f}" + (f"  (exit {rc})" if rc else ""))
    cpus = jobs()
    cpu = sum(s[1] for s in stages.values())
    out.append(f"{'total (wall, from the start of make)':52s} {wall:8.0f} {'':6s} {cpu:8.0f}   on {cpus} CPU(s)")
    return out


def main(argv=None) -> int:
    import time
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 2:
        print("usage: python -m ixla.make_times LOG PID", file=sys.stderr)
        return 2
    log, pid = Path(a[0]), a[1]
    if not log.is_file():
        print(f"make_times: no log {log} (make's SHELL, mk/timed.sh, writes it)", file=sys.stderr)
        return 2
    t0, rows = read(log, pid)
    print("\n".join(table(t0, rows, time.time())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
