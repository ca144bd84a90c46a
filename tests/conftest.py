"""Shared, session-wide results of the short-form flow; at the end of every run the table of
stage times (one stage per test file: its tests' set-up, call and tear-down, so a session
fixture counts in the file that first uses it; wall and CPU seconds), the background runs' and the total, and the unmet list (also when it
is empty: "unmet: none")."""
import multiprocessing
import os
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import pytest

import long_runs
from ixla.sim import ngspice

_STAGES: dict = defaultdict(lambda: [0.0, 0, 0.0])     # test file -> [seconds, tests, CPU seconds]
_BACKGROUND: dict = {}                                    # long run -> (CPU seconds, wall seconds)
_T0 = time.monotonic()


def pytest_runtest_logreport(report):
    st = _STAGES[report.nodeid.split("::")[0]]
    st[0] += report.duration
    st[1] += report.when == "call"


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0 = long_runs._cpu()
    yield
    _STAGES[item.nodeid.split("::")[0]][2] += long_runs._cpu() - c0


def stage_table() -> list[str]:
    """The stage-time table: wall and CPU seconds per test file (this process and the programs
    its tests ran), longest first; the background runs (tests/long_runs.py) with theirs; the
    session's wall time and how much of its CPUs it used."""
    cpus = ngspice.jobs()
    wall = time.monotonic() - _T0
    rows = sorted(_STAGES.items(), key=lambda kv: -kv[1][0])
    out = [f"{'stage (test file)':44s} {'tests':>5s} {'seconds':>8s} {'share':>6s} {'CPU s':>7s}"]
    out += [f"{f:44s} {n:5d} {s:8.0f} {100 * s / max(wall, 1e-9):5.1f}% {c:7.0f}" for f, (s, n, c) in rows]
    for name, (c, w) in sorted(_BACKGROUND.items(), key=lambda kv: -kv[1][0]):
        out.append(f"{'background run ' + name:44s} {'':5s} {w:8.0f} {'':6s} {c:7.0f}")
    cpu = long_runs._cpu() + sum(c for c, _ in _BACKGROUND.values())
    out.append(f"{'total (wall, collection included)':44s} {sum(v[1] for v in _STAGES.values()):5d} "
               f"{wall:8.0f} {'':6s} {cpu:7.0f}   on {cpus} CPU(s): {100 * cpu / max(wall * cpus, 1e-9):.0f} % "
               f"of them used, load average {os.getloadavg()[0]:.1f}")
    return out


def pytest_terminal_summary(terminalreporter):
    from ixla.check import unmet
    terminalreporter.section("figures not yet met (spec/unmet.yaml)")
    try:
        terminalreporter.write_line(unmet.describe(unmet.load(), unmet.load_unbuilt()))
    except Exception as e:                       # an unreadable list is itself a failure
        terminalreporter.write_line(f"unmet: list unreadable: {e}")
    import sys
    gen = sys.modules.get("test_lna_generator")
    left = [f"chip {c} (make lna-chips)" for c in (gen.DEFERRED if gen else [])]
    import ci_scope
    left += ci_scope.describe()
    if left:
        terminalreporter.write_line("held by the main job's make check, not by this run: " + "; ".join(left))
    terminalreporter.section("stage times")
    for line in stage_table():
        terminalreporter.write_line(line)


# ---------------------------------------------------------------- the long sign-off runs
# The session's long runs (the converter's table, the LNA's extraction and post-layout benches,
# the layouts' DRC and LVS, the generator's run on the user table) start together when the first
# test starts, each in a process of its own (tests/long_runs.py says why; the generator is a command),
# so that a serial step of one (an extraction, a DRC deck, Python) overlaps the simulations of
# another and both cores stay busy; each fixture below then waits for its own run.  Results do not depend on the order
# (every run has its own folders and fixed inputs).  Tests that change this process's shared
# state (environment variables, module globals, the kit lookup's cache) carry the marker
# `process_state`: they run last, once every background run has finished.
_PROCS = ProcessPoolExecutor(max_workers=len(long_runs.TABLE), mp_context=multiprocessing.get_context("spawn"))
_POOL = ThreadPoolExecutor(max_workers=len(long_runs.TABLE), thread_name_prefix="signoff")   # their waiters
_RUNS: dict = {}


def _start(name: str, tmp_path_factory):
    """The background run `name` of tests/long_runs.py's TABLE, started on the first call in a
    process of its own: its function gets a fresh folder named in the table (if any) and the
    result of the run it follows (if any)."""
    if name not in _RUNS:
        _, folder, after = long_runs.TABLE[name]
        args = [tmp_path_factory.mktemp(folder)] if folder else []
        before = _start(after, tmp_path_factory) if after else None

        def run():
            out, cpu, w = _PROCS.submit(long_runs.run, name, *args, *([before.result()] if before else [])).result()
            _BACKGROUND[name] = (cpu, w)
            return out
        _RUNS[name] = _POOL.submit(run)
    return _RUNS[name]


# the fixtures the background runs feed; the tests that wait for them run after the others
LONG = {"adc_sch", "adc_layout", "lna_layout", "lna_pex", "lna_sch", "user_run"}


@pytest.hookimpl(trylast=True)             # after -k / -m deselection
def pytest_collection_modifyitems(config, items):
    """Order: the tests that need none of the long runs (they run while the long runs fill the
    cores), then those that wait for them, then the `process_state` tests."""
    def rank(it):
        return 2 if it.get_closest_marker("process_state") else 1 if LONG & set(it.fixturenames) else 0
    items[:] = sorted(items, key=rank)           # stable: file order kept within each group
    config.stash[_USED] = set().union(*(set(it.fixturenames) for it in items)) if items else set()


_USED = pytest.StashKey[set]()


def pytest_runtest_setup(item):
    if item.get_closest_marker("process_state"):
        for f in list(_RUNS.values()):
            f.exception()                    # wait; a failed run is reported by its own fixture


@pytest.fixture(scope="session", autouse=True)
def _long_runs(request, tmp_path_factory):
    """Start, at the first test, the long runs that the collected tests use (longest first), and
    the generator's run on the user table (its own process)."""
    used = request.config.stash.get(_USED, set())
    for name in long_runs.TABLE:
        if name in used:
            _start(name, tmp_path_factory)
    if "user_run" in used:
        import test_lna_generator
        test_lna_generator._launch(tmp_path_factory)
    yield


@pytest.fixture(scope="session")
def lna_sch(tmp_path_factory):
    """Every LNA bench, short form, every corner of spec/lna.yaml, on the generated schematic."""
    return _start("lna_sch", tmp_path_factory).result()


@pytest.fixture(scope="session")
def lna_layout(tmp_path_factory):
    """The design's LNA layout with its layout CDL, the kit's full DRC (no density) and LVS."""
    return _start("lna_layout", tmp_path_factory).result()


@pytest.fixture(scope="session")
def lna_pex(tmp_path_factory):
    """The extracted LNA (kpex 2.5D RC), its reduced RC network (ixla.signoff.reduce, as the
    flow does) and every bench on the reduced one, short form, every corner."""
    return _start("lna_pex", tmp_path_factory).result()


@pytest.fixture(scope="session")
def adc_sch(tmp_path_factory):
    """The flash converter adc_b6's table, short form, on the schematic slice array
    (ixla.blocks.adc.adc_benches.characterize) at the corners CI holds (tests/ci_scope.py:
    typical and the two extremes; `make adc-sch` runs every corner)."""
    return _start("adc_sch", tmp_path_factory).result()


@pytest.fixture(scope="session")
def adc_layout(tmp_path_factory):
    """adc_b4 (full DRC without density, deep LVS) and adc_b6 (deep LVS) layouts and their areas."""
    return _start("adc_layout", tmp_path_factory).result()
