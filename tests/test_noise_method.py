"""Issue 2: characterisation short form and the DC-based noise method against ngspice."""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from ixla.device import characterize as ch
from ixla.device import hbt_noise, sizing
from ixla.device import noise_params as npar
from ixla.device.model_params import predicted_beta_gm
from ixla.sim.ngspice import SimError, run

IXLA = [sys.executable, "-m", "ixla"]


@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_beta_gm_against_hand_prediction(corner):
    """gm within 5 % of 1/(nf VT/IC + rE + rB/beta) (self-heating of 2.8 K moves VT by 1 %,
    ideality is in the formula); beta within 20 % of the card's ideal-diode ratio at 27 C
    (measured 12-16 % low: the card's base current has terms the hand formula leaves out)."""
    d = ch.dc_sweep(corner, 27.0)
    ic = 2.5e-4
    hand = predicted_beta_gm(ic, ch.corner_lib(corner), 27.0)
    assert ch.at_ic(d, ic, "gm") == pytest.approx(hand["gm"], rel=0.05)
    assert ch.at_ic(d, ic, "beta") == pytest.approx(hand["beta"], rel=0.20)


def test_beta_orders_with_corner_and_temperature():
    ic = 2.5e-4
    b = {(c, t): ch.at_ic(ch.dc_sweep(c, t), ic, "beta") for c in ("typ", "bcs", "wcs")
         for t in (-40.0, 27.0, 125.0)}
    for t in (-40.0, 27.0, 125.0):
        assert b[("bcs", t)] > b[("typ", t)] > b[("wcs", t)]
    for c in ("typ", "bcs", "wcs"):
        assert b[(c, -40.0)] > b[(c, 27.0)] > b[(c, 125.0)]


def test_eq2_is_the_correlation_model():
    """TMIN of eq. (2) equals 2 T0 Rn (Gsopt - Gcor) of the noise pair behind eqs. (1)-(2)."""
    p = hbt_noise.point(16, 4e-3, 2e9, ngspice_check=False)
    y11, y21 = complex(*p["y11_s"]), complex(*p["y21_s"])
    tk = npar.kelvin(27.0)
    args = (p["ic_a"], p["ib_a"], y11, y21, p["re_ohm"], p["rb_ohm"], tk)
    svn, _, c = npar.noise_pair(*args)
    gcor = -(c / svn).real
    tmin_corr = 2 * npar.T0 * p["rn_ohm"] * (npar.ysopt(*args).real - gcor)
    assert npar.tmin_eq2(*args) == pytest.approx(tmin_corr, rel=1e-9)


@pytest.mark.parametrize("n,ic", [(16, 4e-3), (64, 8e-3)])
@pytest.mark.parametrize("freq", [0.5e9, 3e9])
def test_method_agrees_with_ngspice(n, ic, freq):
    """Near the optimum: NFmin of eq. (2) and ngspice .noise with the source at the method's
    Zsopt within 0.1 dB.  At 50 ohm: the method is conservative by at most 0.15 dB (its Rn is
    10-15 % high: rB taken as Re{Z11-Z12} lumps the distributed base; docs/noise_method.md)."""
    p = hbt_noise.point(n, ic, freq)
    assert abs(p["nfmin_db"] - hbt_noise.nf_at_zopt_ngspice(p)) <= 0.10
    d50 = p["nf50_db"] - p["nf50_db_ngspice"]
    assert -0.02 <= d50 <= 0.15
    assert p["ic_a"] == pytest.approx(ic, rel=0.05)


def test_sizing_puts_ropt_near_50_ohm():
    # 30 mA: with N capped at the tiler's 128 units (issue 10.3), 10 mA no longer reaches
    # 50 ohm at 2 GHz (that needs N = 230); 30 mA does with N <= 128
    best = sizing.choose(2e9, 30e-3)
    assert best["ropt_target_met"] and best["n"] <= sizing.N_MAX
    p = hbt_noise.point(best["n"], best["ic_a"], 2e9)
    assert abs(p["zsopt_ohm"][0] - 50) <= 5.0
    assert p["ic_a"] <= 30e-3 * 1.02
    # ngspice's own .sp optimum for the chosen array sits within 25 % of 50 ohm too
    assert abs(p["zsopt_ohm_ngspice_sp"][0] - 50) <= 12.5


def test_cli_noise_json():
    out = subprocess.run(IXLA + ["noise", "--n", "16", "--ic", "4e-3", "--freq", "2e9", "--json"],
                         capture_output=True, text=True, check=True).stdout
    r = json.loads(out)
    for k in ("n", "ic_a", "freq_hz", "beta", "gm_s", "rb_ohm", "re_ohm", "rn_ohm", "nfmin_db",
              "zsopt_ohm", "nf50_db", "nf50_db_ngspice"):
        assert k in r
    assert r["n"] == 16 and 0.1 < r["nfmin_db"] < 1.0 and len(r["zsopt_ohm"]) == 2


def test_cli_size_json():
    out = subprocess.run(IXLA + ["size", "--freq", "2e9", "--ic-max", "30e-3", "--json"],
                         capture_output=True, text=True, check=True).stdout
    r = json.loads(out)
    assert abs(r["zsopt_ohm"][0] - 50) <= 5 and r["ic_a"] <= 30.6e-3 and r["n"] <= sizing.N_MAX


@pytest.mark.parametrize("args", [
    ["noise", "--n", "0", "--ic", "4e-3", "--freq", "2e9"],
    ["noise", "--n", "4", "--ic", "-1e-3", "--freq", "2e9"],
    ["noise", "--n", "4", "--ic", "1e-3", "--freq", "5e11"],
    ["noise", "--n", "4", "--ic", "1e-3", "--freq", "2e9", "--corner", "slowest"],
    ["size", "--freq", "2e9", "--ic-max", "-1"],
])
def test_bad_arguments_one_line_error(args):
    p = subprocess.run(IXLA + args, capture_output=True, text=True)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "error" in p.stderr


def test_missing_kit_one_line():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run(IXLA + ["noise", "--n", "4", "--ic", "1e-3", "--freq", "2e9"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "PDK_ROOT" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


def test_failed_simulation_names_deck(tmp_path):
    with pytest.raises(SimError) as e:
        run("* broken\n.lib cornerHBT.lib hbt_typ\nX1 c b 0 0 nosuchdevice\n.control\nop\n.endc\n.end\n",
            tmp_path, "broken")
    assert "broken.cir" in str(e.value)
