"""Run by an ngspice deck (`shell python3 threads_probe.py OUT`): find the ngspice process above
this one and write one line per thread of it, `<tid> <utime+stime ticks>`, to OUT."""
import os
import sys
from pathlib import Path


def _stat(pid: int) -> list[str]:
    text = Path(f"/proc/{pid}/stat").read_text()
    return text[text.rindex(")") + 2:].split()    # fields after "pid (comm)"; [1] is ppid


pid = os.getppid()
while Path(f"/proc/{pid}/comm").read_text().strip() != "ngspice":
    pid = int(_stat(pid)[1])
    if pid <= 1:
        sys.exit("threads_probe: no ngspice process above this one")
lines = []
for task in sorted(Path(f"/proc/{pid}/task").iterdir(), key=lambda t: int(t.name)):
    f = _stat(int(task.name))
    lines.append(f"{task.name} {int(f[11]) + int(f[12])}")   # utime + stime (fields 14, 15)
Path(sys.argv[1]).write_text("\n".join(lines) + "\n")
