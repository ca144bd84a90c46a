"""Issue 10, items 2, 3, 6, 8 (and 7 for noise/size/char): concurrent runs never corrupt each
other, a tool that exits 0 without its output is a failure, sizing proposes only arrays the
tiler builds, no traceback anywhere in the accepted range, strict JSON, one line on Ctrl-C or an
unwritable build folder."""
import itertools
import json
import math
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ixla import BUILD
from ixla.blocks.array.layout import MAX_N
from ixla.sim.ngspice import SimError, run
from ixla.views import va as vaview

IXLA = [sys.executable, "-m", "ixla"]


def _strict_loads(text):
    def refuse(name):
        raise ValueError(f"non-JSON constant {name}")
    return json.loads(text, parse_constant=refuse)


def _one_line_or_ok(p):
    """exit 0, or exit 2 with exactly one line on stderr (no traceback)."""
    if p.returncode == 0:
        return True
    lines = p.stderr.strip().splitlines()
    return p.returncode == 2 and len(lines) == 1 and "Traceback" not in p.stderr


# ------------------------------------------------------------------ item 2: concurrency
def test_concurrent_noise_runs_all_succeed_identically():
    """4 `ixla noise` at once, 3 times: every run exits 0 with the same figures (before: shared
    build/sim folders gave 'Could not find library file cornerHBT.lib', 'incomplete or empty
    netlist', 'ngspice wrote no sp.dat', IndexError)."""
    args = IXLA + ["noise", "--n", "4", "--ic", "1e-3", "--freq", "2e9", "--json"]
    for _ in range(3):
        procs = [subprocess.Popen(args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                 for _ in range(4)]
        outs = [p.communicate() + (p.returncode,) for p in procs]
        assert all(rc == 0 for _, _, rc in outs), [e for _, e, rc in outs if rc]
        assert len({o for o, _, _ in outs}) == 1
        assert _strict_loads(outs[0][0])["n"] == 4


def test_runner_threads_share_a_workdir_safely(tmp_path):
    """The runner itself, 6 threads on one workdir and deck name: each gets its own result."""
    def deck(v):
        return (f"* divider {v}\nV1 a 0 {v}\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nset wr_vecnames\n"
                f"wrdata op.dat v(b)\n.endc\n.end\n")
    volts = [0.5 * k for k in range(1, 7)]
    with ThreadPoolExecutor(6) as ex:
        sims = list(ex.map(lambda v: run(deck(v), tmp_path, "div"), volts))
    for v, s in zip(volts, sims):
        assert s.data("op")["v(b)"][0] == pytest.approx(v / 2)
    # the scratch folders are gone, the last result is published in the workdir
    assert not [p for p in tmp_path.iterdir() if p.is_dir()]
    assert (tmp_path / "op.dat").is_file() and (tmp_path / "div.log").is_file()
    umask = os.umask(0o022)
    os.umask(umask)
    assert (tmp_path / "op.dat").stat().st_mode & 0o777 == 0o666 & ~umask   # not mkstemp's 0600


def test_ngspice_exit_0_without_promised_file_fails(tmp_path):
    """A deck that promises never.dat but (here: a branch not taken) never writes it."""
    deck = ("* no data\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nif 0\nwrdata never.dat v(a)\nend\n"
            ".endc\n.end\n")
    with pytest.raises(SimError) as e:
        run(deck, tmp_path, "nodata")
    assert "ngspice" in str(e.value) and "never.dat" in str(e.value) and "nodata.cir" in str(e.value)


VA = """`include "disciplines.vams"
module rtest(a, b); inout a, b; electrical a, b; analog I(a, b) <+ V(a, b) / 1k; endmodule
"""


@pytest.mark.process_state
def test_fake_openvaf_that_writes_nothing_is_one_clear_error(tmp_path):
    """An openvaf that exits 0 and writes nothing (a failed link): compile_va and the make
    rule's command both fail with one line naming openvaf and the .osdi, even over a stale one."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "openvaf"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    va = tmp_path / "rtest.va"
    va.write_text(VA)
    osdi = tmp_path / "rtest.osdi"
    osdi.write_bytes(b"stale")                      # an old output must not pass for a new one
    env = dict(os.environ, PATH=f"{bin_}{os.pathsep}{os.environ['PATH']}")
    p = subprocess.run([sys.executable, "-m", "ixla.views.va", str(va), "-o", str(osdi)],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "openvaf" in lines[0] and str(osdi) in lines[0], p.stderr
    old = os.environ["PATH"]
    try:
        os.environ["PATH"] = env["PATH"]
        with pytest.raises(SimError) as e:
            vaview.compile_va(va, osdi)
    finally:
        os.environ["PATH"] = old
    assert "openvaf" in str(e.value) and str(osdi) in str(e.value)
    assert not [q for q in tmp_path.iterdir() if q.name.startswith(".")]   # no scratch left


def test_concurrent_openvaf_compiles(tmp_path):
    """Three compiles of one .va into one .osdi at once: all succeed, one loadable .osdi, no
    object files or scratch folders left beside it."""
    va = tmp_path / "rtest.va"
    va.write_text(VA)
    with ThreadPoolExecutor(3) as ex:
        outs = list(ex.map(lambda _: vaview.compile_va(va), range(3)))
    assert all(o == (tmp_path / "rtest.osdi").resolve() for o in outs)
    assert (tmp_path / "rtest.osdi").stat().st_size > 1000
    assert sorted(p.name for p in tmp_path.iterdir()) == ["rtest.osdi", "rtest.va"]


# ------------------------------------------------------------------ item 3: sizing range
def test_size_readme_example_stays_within_the_tiler_and_says_why():
    """README: `ixla size --freq 2e9 --ic-max 10e-3` (before: N=230, arrays exist for 1..128)."""
    p = subprocess.run(IXLA + ["size", "--freq", "2e9", "--ic-max", "10e-3", "--json"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = _strict_loads(p.stdout)
    assert 1 <= r["n"] <= MAX_N
    assert r["ic_a"] <= 10e-3 * 1.02
    note = r.get("n_capped", "")
    assert f"N capped at {MAX_N}" in note and "tiler" in note and "unconstrained optimum N=" in note
    assert int(note.split("optimum N=")[1].split()[0]) > MAX_N
    text = subprocess.run(IXLA + ["size", "--freq", "2e9", "--ic-max", "10e-3"],
                          capture_output=True, text=True).stdout
    assert f"N capped at {MAX_N}" in text


# ------------------------------------------------------------------ item 6: no traceback in range
EDGES = (list(itertools.product([1, MAX_N], [1e-6, 4.5e-3], [1e6, 1e11], [-55, 150],
                                ["typ", "bcs", "wcs"], [1.0]))
         + [(1, 1e-6, 1e6, 27, "typ", 1.0), (1, 1.05e-6, 2e9, -55, "typ", 1.0),
            (1, 1e-6, 2e9, 27, "typ", 0.2), (1, 4.5e-3, 2e9, 27, "typ", 0.2),
            (1, 1e-6, 2e9, 150, "bcs", 1.6), (1, 4.5e-3, 2e9, -55, "wcs", 1.6),
            (MAX_N + 1, 1e-4, 2e9, 27, "typ", 1.0), (0, 1e-4, 2e9, 27, "typ", 1.0)])


def _noise(case):
    n, icu, f, t, c, v = case
    return subprocess.run(IXLA + ["noise", "--n", str(n), "--ic", repr(icu * max(n, 1)),
                                  "--freq", repr(f), "--temp", str(t), "--corner", c,
                                  "--vce", str(v), "--json"], capture_output=True, text=True)


def test_noise_edge_grid_never_a_traceback():
    """Lowest/highest N, IC per unit, frequency, temperature, every corner (and VCE 0.2/1.6):
    exit 0 with strict JSON, or exit 2 with one line.  Before: `--n 1 --ic 1e-6 --freq 1e6`
    and 1.05 uA at -55 C raised ValueError from at_ic (the DC sweep did not reach 1 uA)."""
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(_noise, EDGES))
    bad = [(c, p.returncode, p.stderr.strip()[-300:]) for c, p in zip(EDGES, res) if not _one_line_or_ok(p)]
    assert not bad, bad
    ok = {c: _strict_loads(p.stdout) for c, p in zip(EDGES, res) if p.returncode == 0}
    # the whole advertised range works at VCE = 1 V (the bias the method is for)
    for c in EDGES:
        if c[5] == 1.0 and 1 <= c[0] <= MAX_N:
            assert c in ok, (c, res[EDGES.index(c)].stderr)
            r = ok[c]
            assert all(math.isfinite(r[k]) for k in ("nfmin_db", "rn_ohm", "nf50_db"))
    # outside the range where the unit is forward-active, the line names that range and where
    sat = res[EDGES.index((1, 4.5e-3, 2e9, 27, "typ", 0.2))]
    assert sat.returncode == 2 and "typ, 27 C, VCE 0.2 V" in sat.stderr
    assert res[EDGES.index((MAX_N + 1, 1e-4, 2e9, 27, "typ", 1.0))].returncode == 2


# ------------------------------------------------------------------ item 8: strict JSON
def test_json_is_strict_when_a_figure_is_not_finite():
    """`ixla size --ic-max inf --json` printed "ic_max_a": Infinity (not JSON)."""
    p = subprocess.run(IXLA + ["size", "--freq", "2e9", "--ic-max", "inf", "--json"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = _strict_loads(p.stdout)
    assert r["ic_max_a"] is None and r["ic_max_a_note"] == "not finite: inf"
    from ixla import jsonout
    s = jsonout.dumps({"a": float("nan"), "b": [1.0, float("-inf")], "c": {"d": float("inf")}})
    assert _strict_loads(s) == {"a": None, "a_note": "not finite: nan", "b": [1.0, None],
                                "b_note": "not finite: -inf",
                                "c": {"d": None, "d_note": "not finite: inf"}}


# ------------------------------------------------------------------ item 7 (noise/size/char)
def test_ctrl_c_is_one_line_and_exit_130():
    """SIGINT while ngspice runs: one line, exit 130, no scratch folder left."""
    temp = 26.0 + (os.getpid() % 997) / 1000          # a sweep no other run shares
    tag = BUILD / "sim" / f"dc_typ_{temp}_1.0"
    # as from a terminal: Ctrl-C's default action (a job that a shell started in the background
    # inherits SIGINT ignored, and Python then never sees it)
    p = subprocess.Popen(IXLA + ["noise", "--n", "4", "--ic", "1e-3", "--freq", "2e9",
                                 "--temp", str(temp)], stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True,
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # wait for the event, not for a number of seconds: the run's scratch folder appears (ngspice
    # is starting in it), or the process ends without one (then the test fails)
    while p.poll() is None and not (tag.is_dir() and any(tag.glob(".dc_hbt_unit.*"))):
        time.sleep(0.002)
    assert p.poll() is None, f"the run ended before ngspice started: {p.communicate()[1][-500:]}"
    p.send_signal(signal.SIGINT)
    _, err = p.communicate()
    assert p.returncode == 130, err
    assert err.strip().splitlines() == ["ixla noise: interrupted"]
    assert not list(tag.glob(".dc_hbt_unit.*"))


@pytest.mark.process_state
def test_unwritable_build_is_one_line(tmp_path, monkeypatch, capsys):
    """build/ that cannot hold build/sim (here a file stands where the folder should be)."""
    from ixla import cli
    from ixla.device import characterize as ch
    from ixla.device import hbt_noise
    import ixla.sim.ngspice as ng
    blocker = tmp_path / "build"
    blocker.write_text("not a folder")
    monkeypatch.setattr(ng, "BUILD", blocker)
    for f in (ch.dc_sweep, hbt_noise.re_unit):
        f.cache_clear()
    rc = cli.main(["noise", "--n", "4", "--ic", "1e-3", "--freq", "2e9"])
    for f in (ch.dc_sweep, hbt_noise.re_unit):
        f.cache_clear()
    err = capsys.readouterr().err
    assert rc in (1, 2), err                   # 1: the run failed (ixla.entry's convention)
    assert len(err.strip().splitlines()) == 1 and str(blocker) in err and "Traceback" not in err


def test_two_makes_of_one_target_at_once(tmp_path):
    """Issue 10: two `make array N=2` in one tree at once (own build folder) both end with every
    view written, the Verilog-A compiled included; never 'success' with a missing output."""
    import subprocess as sp
    from ixla import ROOT
    b = tmp_path / "build"
    cmd = ["make", "-C", str(ROOT), f"BUILD={b}", "array", "N=2"]
    procs = [sp.Popen(cmd, stdout=sp.PIPE, stderr=sp.STDOUT, text=True) for _ in range(2)]
    outs = [(p.wait(timeout=900), p.stdout.read()) for p in procs]
    views = [b / "cells" / "hbt_array_n2" / f"hbt_array_n2.{v}" for v in ("gds", "spice", "cdl", "sym", "lef", "va", "osdi")]
    for rc, out in outs:
        assert rc == 0 or "busy" in out, out[-800:]
    assert any(rc == 0 for rc, _ in outs)
    missing = [v.name for v in views if not v.is_file() or v.stat().st_size == 0]
    assert not missing, (missing, outs[0][1][-500:], outs[1][1][-500:])


FAKE_DRC = '''import pathlib, sys
a = dict(x[2:].split("=", 1) for x in sys.argv[1:] if "=" in x)
run = pathlib.Path(a["run_dir"])
log = run.parent / "calls.txt"
with open(log, "a") as f:
    f.write(" ".join(sys.argv[1:]) + "\\n")
if len(log.read_text().splitlines()) < {crashes} + 1:
    print("ERROR: Signal number: 11")
    print("subprocess.CalledProcessError: Command 'klayout -b -r deck' returned non-zero exit status 139.")
    sys.exit(1)
(run / "t.lyrdb").write_text("<report-database><categories><category><name>M1.a</name></category></categories>"
                            "<items></items></report-database>")
'''


@pytest.mark.process_state
@pytest.mark.parametrize("crashes, ok", [(1, True), (2, True), (3, False)])
def test_drc_repeats_a_crashed_deck_on_one_thread(tmp_path, monkeypatch, crashes, ok):
    """KLayout dying on a signal before it writes its result database (CI at 6360627) is a crash:
    the deck runs again on one thread, up to three runs in all; a third crash is one KitError."""
    from ixla import kit
    from ixla.signoff import drc
    fake = tmp_path / "run_drc.py"
    fake.write_text(FAKE_DRC.format(crashes=crashes))
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(drc, "drc_script", lambda: fake)
    monkeypatch.setattr(drc, "kit_python", lambda: sys.executable)
    if ok:
        r = drc.run_drc(gds, "x", tmp_path / "drc")
        assert r.passed and r.errors == 0
    else:
        with pytest.raises(kit.KitError, match="crashed three times"):
            drc.run_drc(gds, "x", tmp_path / "drc")
    calls = (tmp_path / "calls.txt").read_text().splitlines()
    assert len(calls) == min(crashes + 1, 3)
    assert calls[0].endswith(f"--density_thr={len(os.sched_getaffinity(0))}")
    assert all(c.endswith("--density_thr=1") for c in calls[1:])


FAKE_HUNG_DRC = '''import pathlib, subprocess, sys, time
a = dict(x[2:].split("=", 1) for x in sys.argv[1:] if "=" in x)
run = pathlib.Path(a["run_dir"])
with open(run.parent / "calls.txt", "a") as f:
    f.write(" ".join(sys.argv[1:]) + "\\n")
if a["density_thr"] != "1":                    # the threaded run hangs, its "klayout" with it
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(120)"])
    (run.parent / "child.pid").write_text(str(child.pid))
    time.sleep(120)
(run / "t.lyrdb").write_text("<report-database><categories><category><name>M1.a</name></category></categories>"
                            "<items></items></report-database>")
'''


@pytest.mark.process_state
def test_drc_repeats_a_hung_threaded_deck_on_one_thread(tmp_path, monkeypatch):
    """A multi-threaded DRC run that does not end (seen: four klayout threads spinning for 16 min
    on a deck that takes 15 s) is killed with its whole process group after HANG_S and repeated
    on one thread, which gives the result."""
    from ixla.signoff import drc
    from ixla.sim import ngspice
    fake = tmp_path / "run_drc.py"
    fake.write_text(FAKE_HUNG_DRC)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(drc, "drc_script", lambda: fake)
    monkeypatch.setattr(drc, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(drc, "HANG_S", 2.0)
    monkeypatch.setattr(ngspice, "jobs", lambda: 2)
    r = drc.run_drc(gds, "x", tmp_path / "drc")
    assert r.passed and r.errors == 0
    calls = (tmp_path / "calls.txt").read_text().splitlines()
    assert [c.split()[-1] for c in calls] == ["--density_thr=2", "--density_thr=1"]
    pid = int((tmp_path / "child.pid").read_text())
    for _ in range(50):                        # the hung run's child went with its group
        if not os.path.exists(f"/proc/{pid}") or open(f"/proc/{pid}/stat").read().split()[2] == "Z":
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"the hung run's child {pid} is still running")
