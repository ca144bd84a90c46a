"""Shared, session-wide results of the short-form flow; at the end of every run the table of
stage times (one stage per test file: its tests' set-up, call and tear-down, so a session
fixture counts in the file that first uses it) with the total, and the unmet list (also when it
is empty: "unmet: none")."""
import os
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor

import pytest

_STAGES: dict = defaultdict(lambda: [0.0, 0])     # test file -> [seconds, tests]
_T0 = time.monotonic()


def pytest_runtest_logreport(report):
    st = _STAGES[report.nodeid.split("::")[0]]
    st[0] += report.duration
    st[1] += report.when == "call"


def stage_table() -> list[str]:
    """The stage-time table: seconds per test file, longest first, and the session's wall time."""
    cpus = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    wall = time.monotonic() - _T0
    rows = sorted(_STAGES.items(), key=lambda kv: -kv[1][0])
    out = [f"{'stage (test file)':44s} {'tests':>5s} {'seconds':>8s} {'share':>6s}"]
    out += [f"{f:44s} {n:5d} {s:8.0f} {100 * s / max(wall, 1e-9):5.1f}%" for f, (s, n) in rows]
    out.append(f"{'total (wall, collection included)':44s} {sum(n for _, n in _STAGES.values()):5d} "
               f"{wall:8.0f}   on {cpus} CPU(s), load average {os.getloadavg()[0]:.1f}")
    return out


def pytest_terminal_summary(terminalreporter):
    from ixla.check import unmet
    terminalreporter.section("figures not yet met (spec/unmet.yaml)")
    try:
        terminalreporter.write_line(unmet.describe(unmet.load()))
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
# test starts, in background threads (the generator in its own process), so that a serial step of
# one (an extraction, a DRC deck, Python) overlaps the simulations of another and both cores
# stay busy; each fixture below then waits for its own run.  Results do not depend on the order
# (every run has its own folders and fixed inputs).  Tests that change this process's shared
# state (environment variables, module globals, the kit lookup's cache) carry the marker
# `process_state`: they run last, once every background run has finished.
_POOL = ThreadPoolExecutor(max_workers=4, thread_name_prefix="signoff")
_RUNS: dict = {}


def _start(name: str, tmp_path_factory):
    """The background run `name` of _LONG_RUNS, started on the first call: its function gets a
    fresh folder named in the table (if any) and the run it follows (if any)."""
    if name not in _RUNS:
        fn, folder, after = _LONG_RUNS[name]
        args = ([tmp_path_factory.mktemp(folder)] if folder else []) + \
               ([_start(after, tmp_path_factory)] if after else [])
        _RUNS[name] = _POOL.submit(fn, *args)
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


def _lna_sch():
    from ixla.blocks.lna import benches as lb
    return lb.characterize(form="short", view="sch_test", write_json=False)


def _lna_layout(root):
    from ixla.blocks.lna import layout as lna
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    n, ic, kw = lna.design_kw()
    cell = lna.lna_layout(n, ic, **kw)
    gds, cdl = root / f"{cell.name}.gds", root / f"{cell.name}_layout.cdl"
    cell.write(str(gds))
    cdl.write_text(lna.layout_cdl(n, ic, **kw))
    with ThreadPoolExecutor(max_workers=2) as ex:
        d = ex.submit(run_drc, gds, cell.name, root / "drc")
        v = ex.submit(run_lvs, gds, cdl, cell.name, root / "lvs")
        drc, lvs = d.result(), v.result()
    return {"root": root, "n": n, "gds": gds, "cdl": cdl, "top": cell.name, "drc": drc, "lvs": lvs}


def _lna_pex(layout_run):
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna import signoff as so
    from ixla.signoff.reduce import reduce
    lay = layout_run.result()
    out = so.extract(lay["gds"], lay["top"], lay["cdl"], lay["root"] / "pex.spice")
    red = lay["root"] / "pex_red.spice"
    reduce(out, red)
    figs = lb.characterize(red, lay["top"], view="pex_test", write_json=False)
    return {"netlist": out, "reduced": red, "corners": figs}


def _adc_sch(root):
    import ci_scope
    from ixla.blocks.adc import adc_benches as ab
    return ab.characterize("short", 6, corners=list(ci_scope.ADC_CORNERS), out=root / "adc_sch.json",
                           resume=False, log=lambda *_: None, jitter=False)


def _adc_layout(root):
    from ixla.blocks.adc import converter_layout as cl
    return cl.signoff(root, drc_bits=(4,), lvs_bits=(4, 6))


# name -> (function, its folder under pytest's tmp, the run it follows); started in this order
_LONG_RUNS = {"adc_sch": (_adc_sch, "adc_sch", None),
              "lna_layout": (_lna_layout, "lna_signoff", None),
              "lna_pex": (_lna_pex, None, "lna_layout"),
              "adc_layout": (_adc_layout, "adc_layout", None),
              "lna_sch": (_lna_sch, None, None)}


@pytest.fixture(scope="session", autouse=True)
def _long_runs(request, tmp_path_factory):
    """Start, at the first test, the long runs that the collected tests use (longest first), and
    the generator's run on the user table (its own process)."""
    used = request.config.stash.get(_USED, set())
    if used & {"lna_layout", "lna_pex", "adc_layout"}:
        from ixla.layout import pcells
        pcells.load_library()                 # once, here: its first load redirects stdout for a moment
    for name in _LONG_RUNS:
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
