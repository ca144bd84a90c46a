"""The main job's stage table (issue 19): make runs every recipe line through mk/timed.sh, which
logs its target's wall and CPU seconds; `make` ends with the table (python -m ixla.make_times)."""
import subprocess

from ixla import ROOT
from ixla import make_times

MAKEFILE = """SHELL := {timed}
.SHELLFLAGS = $@ -c
export IXLA_MAKE_TIMES := {log}
MAKE_PID := $(shell echo $$PPID)
ifeq ($(MAKE_RESTARTS),)
$(shell echo "$(MAKE_PID) START $$(date +%s.%N)" >> $(IXLA_MAKE_TIMES))
endif
WORD := $(shell echo plain)
all: spin late
\t@{py} -m ixla.make_times $(IXLA_MAKE_TIMES) $(MAKE_PID)
spin:
\t@{py} -c "import time; t = time.process_time(); exec('while time.process_time() - t < 1.2: pass')"
\t@echo $(WORD)
late: spin
\t@true
fails:
\t@exit 3
"""


def _project(tmp_path):
    import sys
    log = tmp_path / "times.log"
    (tmp_path / "Makefile").write_text(MAKEFILE.format(timed=ROOT / "mk" / "timed.sh", log=log, py=sys.executable))
    return log


def _env():
    import os
    return dict(os.environ, PYTHONPATH=str(ROOT))


def test_make_prints_its_stages(tmp_path):
    log = _project(tmp_path)
    r = subprocess.run(["make", "--no-print-directory", "-C", str(tmp_path)], capture_output=True, text=True, env=_env())
    assert r.returncode == 0, r.stderr
    assert "plain" in r.stdout                       # $(shell ...) is plain bash, not a logged stage
    lines = r.stdout.splitlines()
    head = next(i for i, l in enumerate(lines) if l.startswith("stage (make target)"))
    rows = {l.split()[0]: l.split() for l in lines[head + 1:] if l and not l.startswith("total")}
    assert set(rows) == {"spin", "late"}             # the printing line itself ends after the table
    assert list(rows)[0] == "spin"                   # longest first
    assert float(rows["spin"][3]) >= 1               # CPU of the recipe's programs (a 1.2 s spin)
    assert lines[-1].startswith("total (wall, from the start of make)")
    # the log: one START for this make, then one line per recipe line with the exit code
    w = [l.split() for l in log.read_text().splitlines()]
    assert w[0][1] == "START" and {x[1] for x in w[1:]} == {"spin", "late", "all"}
    assert all(x[0] == w[0][0] and x[-1] == "0" for x in w[1:])


def test_a_failing_recipe_is_logged_with_its_exit_code(tmp_path):
    log = _project(tmp_path)
    r = subprocess.run(["make", "-C", str(tmp_path), "fails"], capture_output=True, text=True, env=_env())
    assert r.returncode == 2
    start, rows = make_times.read(log, log.read_text().split()[0])
    assert rows[-1][0] == "fails" and rows[-1][-1] == 3
    table = make_times.table(start, rows)
    assert "(exit 3)" in table[1]


def test_the_run_is_the_last_start_of_its_pid(tmp_path):
    log = tmp_path / "t.log"
    log.write_text("7 START 100\n7 a 100 110 5 0\n8 b 100 200 1 0\n7 START 300\n7 c 301 306 2 0\n7 d 302 304 1 1\n")
    t0, rows = make_times.read(log, "7")
    assert t0 == 300 and [r[0] for r in rows] == ["c", "d"]
    table = make_times.table(t0, rows, end=310)
    assert table[1].split()[:4] == ["c", "5", "50.0%", "2"] and "(exit 1)" in table[2]
    assert table[-1].split()[7:9] == ["10", "3"]


def test_the_repository_makefile_uses_it():
    text = (ROOT / "Makefile").read_text()
    assert "SHELL := $(CURDIR)/mk/timed.sh" in text and "-m ixla.make_times" in text
    r = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-n", "all"], capture_output=True, text=True)
    assert r.returncode == 0 and "-m ixla.make_times" in r.stdout.splitlines()[-1], r.stdout[-500:]
