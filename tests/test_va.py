"""Verilog-A view of hbt_array_n<N>: extraction, writer, openvaf compile, agreement with the
transistor-level array in ngspice (issue 3).  Short form, well under a minute."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ixla import ROOT
from ixla.blocks.array.va_check import LIMIT_DB, check
from ixla.blocks.array import va
from faults import copies

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("n, ic", [(16, 4e-3), (4, 2e-3)])
def test_model_reproduces_array(n, ic):
    """S21, Y21 and NF at 50 ohm within 0.5 dB from 0.5 to 3 GHz at the LNA's bias."""
    r = check(n, ic, 1.0)
    d = r.dev()
    assert r.f.min() == pytest.approx(0.5e9) and r.f.max() == pytest.approx(3e9)
    assert d["S21"] <= LIMIT_DB and d["Y21"] <= LIMIT_DB and d["NF"] <= LIMIT_DB, r.table()
    # input and output admittances too: |S11|, |S22| vector differences below 0.01
    assert max(r.dev_match().values()) < 0.01, r.table()
    # the reference is a real amplifier: gain and noise in the range the kit device gives
    assert 10 < r.s21_ref.min() and r.nf_ref.max() < 4, r.table()


def test_check_fails_on_wrong_model(tmp_path):
    """A model with gm 20 % low (tests/faults/copies.py), or without the kit's rbp noise term, must
    be caught."""
    x = va.extract(4, 2e-3, straps="none")
    p = copies.gm_low_model(x, tmp_path / "hbt_array_n4.va")
    r = check(4, 2e-3, osdi=va.compile_va(p), netlist="kit")
    assert r.dev()["S21"] > LIMIT_DB and not r.ok
    # physical noise (no rbp artefact) reads lower NF than ngspice's VBIC by a visible margin
    good = check(4, 2e-3, netlist="kit")
    assert np.all(good.nf_ref - good.nf_va_phys > 0.2)


def test_writer_output_compiles(tmp_path):
    path, x = va.write(4, 2e-3, outdir=tmp_path)
    text = path.read_text()
    assert "module hbt_array_n4(C, B, E, SUB);" in text
    for noise in ('"rbx"', '"rbi"', '"re"', '"ib"', '"ic"'):
        assert f"white_noise(" in text and noise in text
    assert (tmp_path / "hbt_array_n4.osdi").stat().st_size > 1000
    gm = float(re.search(r"gm_u\s*=\s*(\S+)", text).group(1))
    # gm per unit at 0.5 mA: below IC/VT (high injection, re), above half of it
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert 0.5 * 0.5e-3 / vt < gm < 0.5e-3 / vt


def test_strap_resistance_from_netlist():
    """tests/cases netlist has RB 3, RE 0.5, RC 1.5 ohm at the pins: read back from Z."""
    x = va.extract(4, 2e-3, straps=CASES / "hbt_array_n4_straps.spice")
    assert x.strap["re"] == pytest.approx(0.5, rel=0.05)
    assert x.strap["rc"] == pytest.approx(1.5, rel=0.05)
    assert x.strap["rb"] == pytest.approx(3.0, rel=0.15)
    r = check(4, 2e-3, netlist=CASES / "hbt_array_n4_straps.spice")
    assert r.ok, r.table()


def test_card_read_from_kit():
    c = va.card("hbt_typ")
    assert c["rbx"] == pytest.approx(6.93 * 4 ** 0.95, rel=1e-6)
    assert c["re"] == pytest.approx(7.13 * 4, rel=1e-6)
    assert c["rsub"] == pytest.approx(400)


@pytest.mark.parametrize("n", ["0", "-3", "2.5", "100000", "x"])
def test_bad_n_one_line_error_no_files(n, tmp_path):
    p = subprocess.run([sys.executable, "-m", "ixla.blocks.array.va", "--n", n, "--outdir",
                        str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "error" in p.stderr
    assert not (tmp_path / "out").exists()
