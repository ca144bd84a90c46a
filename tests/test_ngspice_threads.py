"""One thread per ngspice run (issue 18): ngspice 45 takes its OpenMP thread count from its own
variable num_threads (default 2, both busy), not from OMP_NUM_THREADS; the runner sets it in the
run folder's .spiceinit.  The deck itself counts the threads of its ngspice process after a
transient (tests/cases/threads_probe.py), so the count is taken at a point of the run, not at a
moment of the clock."""
import sys
from pathlib import Path

import pytest

from ixla.sim import ngspice as ng

PROBE = Path(__file__).parent / "cases" / "threads_probe.py"
DECK = """* threads of one run
.lib cornerMOSlv.lib mos_tt
V1 d 0 1.2
V2 g 0 sin(0.6 0.3 1e9)
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 1p 40n
shell {py} {probe} threads.txt
.endc
.end
"""


def busy_threads(tmp_path) -> tuple[int, list[int]]:
    sim = ng.run(DECK.format(py=sys.executable, probe=PROBE), tmp_path, "threads")
    ticks = [int(line.split()[1]) for line in sim.text("threads.txt").splitlines()]
    assert max(ticks) > 0, ticks                 # the transient ran long enough to be counted
    return sum(t >= 0.1 * max(ticks) for t in ticks), ticks


@pytest.mark.process_state
def test_one_busy_thread_per_run(tmp_path, monkeypatch):
    monkeypatch.delenv("IXLA_NGSPICE_THREADS", raising=False)
    n, ticks = busy_threads(tmp_path)
    assert n == 1, f"ngspice ran {n} busy threads (CPU ticks per thread: {ticks})"


@pytest.mark.process_state
def test_the_probe_sees_a_second_thread(tmp_path, monkeypatch):
    """The probe can count more than one: asked for two, the run shows two busy threads."""
    monkeypatch.setenv("IXLA_NGSPICE_THREADS", "2")
    n, ticks = busy_threads(tmp_path)
    assert n == 2, ticks


@pytest.mark.process_state
def test_a_bad_thread_count_is_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("IXLA_NGSPICE_THREADS", "two")
    with pytest.raises(ng.SimError, match="IXLA_NGSPICE_THREADS"):
        ng.run(DECK.format(py=sys.executable, probe=PROBE), tmp_path, "threads")
