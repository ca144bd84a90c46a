"""Issue 10, items 5, 7 and 9: every data file is validated (one line naming file, key and
problem; nothing written on failure), user-facing failures are one line (exit 2 for bad input),
and a datasheet is never written from incomplete results."""
import json
import os
import subprocess
import sys

import pytest
import yaml

from ixla import ROOT
from ixla.blocks.lna import benches as lb
from ixla.errors import UsageError

PY = sys.executable
DESIGN = yaml.safe_load(lb.DESIGN.read_text())


def _one_line_exit2(r):
    err = r.stderr.strip()
    assert r.returncode == 2, (r.returncode, r.stdout[-300:], err[-500:])
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    return err


@pytest.mark.parametrize("edit, words", [
    (lambda d: d["match"][0].update(kind="serie_l"), "match[0].kind: 'serie_l' is not one of"),
    (lambda d: d["match"][2].update(value=-4.8e-9), "match[2].value: -4.8e-09 is outside"),
    (lambda d: d["params"].update(n=0), "params.n: 0 is outside 1..128"),
    (lambda d: d["params"].update(n=6.5), "params.n: must be an integer, got 6.5"),
    (lambda d: d["params"].update(rc="1e3"), "params.rc: must be a finite number, got '1e3' (write 1.0e3"),
    (lambda d: d["params"].update(rcc=100.0), "params: unknown key(s) rcc"),
    (lambda d: d.pop("match"), "top level: missing key(s) match"),
    (lambda d: d.update(vcc=25), "vcc: 25 V is outside"),
])
def test_design_file_is_validated(tmp_path, edit, words):
    d = yaml.safe_load(lb.DESIGN.read_text())
    edit(d)
    p = tmp_path / "design.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(UsageError) as e:
        lb.design(p)
    assert words in str(e.value) and str(p) in str(e.value) and "\n" not in str(e.value)


def test_design_yaml_syntax_error_names_its_line(tmp_path):
    p = tmp_path / "design.yaml"
    p.write_text(lb.DESIGN.read_text().replace("params:", "params: [", 1))
    with pytest.raises(UsageError, match=r"YAML error: line \d+, column \d+"):
        lb.design(p)


@pytest.mark.parametrize("n", ["0", "6.5", "-3", "129", "x"])
def test_bad_n_writes_nothing(tmp_path, n):
    out = tmp_path / "out"
    r = subprocess.run([PY, "-m", "ixla.blocks.lna.layout", n, str(out)], capture_output=True, text=True)
    assert "N must be an integer 1..128" in _one_line_exit2(r)
    assert not out.exists()


def test_lna_params_refuse_nonsense():
    from ixla.blocks.lna.netlist import LnaParams
    for kw in ({"n": 0}, {"n": 6.5}, {"rc": -100.0}, {"cf": 0.0}):
        with pytest.raises(ValueError):
            LnaParams(**kw)


def test_truncated_results_name_the_file(tmp_path):
    (tmp_path / "lna_sch.json").write_text('{"corners": {"typ": {"s21_')
    r = subprocess.run([PY, "-m", "ixla", "check", "--block", "lna", "--results", str(tmp_path)],
                       capture_output=True, text=True)
    assert str(tmp_path / "lna_sch.json") in _one_line_exit2(r)


@pytest.mark.parametrize("env, words", [
    ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ({"PYTHON_EXE": None}, "PYTHON_EXE is not set"),
    ({"PYTHON_EXE": "/nonexistent/python"}, "is not an executable file"),
    ({"PDK_ROOT": "/tmp"}, "kit not found"),
])
def test_signoff_without_its_kit_or_python_is_one_line(tmp_path, env, words):
    from ixla.blocks.array.views import write_array
    d = write_array(1, tmp_path, views=("gds", "cdl"))
    e = dict(os.environ)
    for k, v in env.items():
        e.pop(k, None) if v is None else e.__setitem__(k, v)
    for mod, args in (("ixla.signoff.drc", [d / "hbt_array_n1.gds", "hbt_array_n1", tmp_path / "drc"]),
                      ("ixla.signoff.lvs", [d / "hbt_array_n1.gds", d / "hbt_array_n1.cdl", "hbt_array_n1",
                                            tmp_path / "lvs"])):
        r = subprocess.run([PY, "-m", mod, *map(str, args)], capture_output=True, text=True, env=e)
        assert words in _one_line_exit2(r)


@pytest.mark.process_state
def test_python_without_pandas_is_named(tmp_path):
    """A PYTHON_EXE without the runners' modules (the system Python here lacks pandas) is named
    before the kit's deck runs, not reported as 'wrote no result database'."""
    fake = tmp_path / "python"
    fake.write_text(f"#!/bin/sh\nexec {PY} -S -c 'import sys; sys.modules[\"pandas\"] = None; "
                    "exec(sys.argv[1])' \"$@\"\n")
    fake.chmod(0o755)
    from ixla import kit
    kit._python_ok.cache_clear()
    os.environ["PYTHON_EXE"], old = str(fake), os.environ.get("PYTHON_EXE")
    try:
        with pytest.raises(kit.KitError, match="cannot import"):
            kit.kit_python()
    finally:
        os.environ["PYTHON_EXE"] = old
        kit._python_ok.cache_clear()


@pytest.mark.process_state
def test_missing_kit_deck_is_named(tmp_path, monkeypatch):
    from ixla import kit
    fake = tmp_path / "ihp-sg13g2" / "libs.tech"
    fake.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit deck missing: .*run_drc.py"):
        kit.drc_script()


def test_partial_results_do_not_overwrite_the_datasheet(tmp_path):
    doc = ROOT / "docs" / "datasheet.md"
    before = {p: p.read_bytes() for p in [doc, *(ROOT / "docs" / "img").glob("lna_*.png")]}
    (tmp_path / "lna_sch.json").write_text(json.dumps({"corners": {"typ": {"s21_min_db": 17.0}}}))
    r = subprocess.run([PY, "-m", "ixla", "datasheet", "--block", "lna", "--results", str(tmp_path)],
                       capture_output=True, text=True)
    assert "figure(s) missing" in _one_line_exit2(r)
    assert all(p.read_bytes() == b for p, b in before.items())


def test_ctrl_c_is_one_line():
    from ixla.entry import run_main

    def main(_):
        raise KeyboardInterrupt
    assert run_main("ixla test", main) == 130


def test_unwritable_output_is_one_line(tmp_path):
    """An output folder that cannot be made (its parent is a file: fails even for root)."""
    blocker = tmp_path / "build"
    blocker.write_text("not a folder")
    r = subprocess.run([PY, "-m", "ixla.blocks.lna.layout", "4", str(blocker / "x")], capture_output=True, text=True)
    assert str(blocker / "x") in _one_line_exit2(r)
