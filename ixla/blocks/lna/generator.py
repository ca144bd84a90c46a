"""From a receiver's requirement (spec/<chip>.yaml with `family: lna`) to a signed-off LNA.

    ixla lna --spec spec/<chip>.yaml [--form short|long] [--search]     (make lna SPEC=<chip>)

Steps, each one's choice written to the design record ixla/blocks/lna/designs/<chip>.yaml
(committed) and summarised in docs/<chip>_design.md:

 1. requirement   the rows of the table: band, gain, NF typ / all corners, supply current,
                  supply voltage (row `supply_v`), area, S11, stability, breakdown VCE,
                  input P1dB.  Refused in one line (exit 2, nothing written) when a row
                  cannot be met by this topology whatever the sizing: an empty band, a current
                  below the noise floor of resistive shunt feedback at the band's NF, a
                  supply that puts more than 2 x VCE_max across the cascode (or too little).
 2. sizing        IC from the current budget (less the bias branches and the fast corner's
                  rise), N by the DC-based noise method (ixla.device.sizing's unit table at the
                  band's top frequency, eqs. (1)-(2), N parallel units) inside a hand model of
                  the shunt-feedback stage (gain, input resistance, the noise of RF, RB, RC):
                  the (N, RF) of least hand NF that meets the gain at the slow corner.
 3. search        bounded simulation loop around the hand point (at most SEARCH_MAX
                  candidates, a line per step): the cell's two-port at every corner, the
                  external match fitted on it (ixla.blocks.lna.match), its operating point
                  (supply current, VCE); the best candidate meeting every row wins.
 4. bias          cascode base divider for equal VCE of Q1/Q2, IC trimmed so that the supply
                  current holds at every corner (operating-point benches).
 5. check         every bench at every corner on the schematic; a row that fails is fixed by
                  a bounded step (P1dB: less load; current: less IC) or the next candidate.
 6. layout        the whole cell (ixla.blocks.lna.layout), kit DRC and LVS, RC extraction and
                  reduction; the match refitted on the schematic and the extracted cell
                  together; every bench at every corner on both; Monte Carlo; IREF sweep;
                  the checker over the table; the datasheet.
A row the generator cannot meet is reported with its best figure (and stands in
spec/unmet.yaml); no limit is changed.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import sys
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from ixla import BUILD, ROOT
from ixla.errors import UsageError

K_B, Q_E = 1.380649e-23, 1.602176634e-19
Z0 = 50.0
SEARCH_MAX = 16          # simulated candidates in step 3
FIX_MAX = 3              # bounded fixes in step 5
VERSION = 1              # of the generator's rules: a record made by another version is redone
N_STEP = 8               # array sizes the search visits (multiples of 8)
# margins the generator designs to (the limits are never changed)
MARGIN = {"s11_db": 0.5, "gain_db": 0.8, "current": 0.04, "p1db_db": 1.0, "vce_v": 0.1, "nf_all_db": 0.1}
# what the search demands of a candidate's schematic (the extracted cell loses up to ~0.6 dB of
# gain at the slow corner and moves S11 by a few tenths: docs/lna_generator.md)
NEED = {"s11_db": 0.3, "gain_db": 0.5}
VCE_MIN = 0.4            # V: least VCE of Q1 and Q2 at any corner (forward active with swing)
VBE_NOM = 0.82           # V: VBE of a unit near 50-130 uA at 27 C (dc_hbt_unit.cir)


def say(msg: str) -> None:
    print(msg, flush=True)


# ---------------------------------------------------------------- 1. requirement
@dataclass
class Requirement:
    block: str
    band: tuple[float, float]
    gain_db: float
    nf_typ_db: float
    nf_all_db: float
    i_max_a: float
    vcc: float
    area_mm2: float
    s11_db: float
    vce_max_v: float
    mu_min: float
    p1db_dbm: float | None
    supply: tuple[float, float]           # lowest and highest corner supply factor
    temps: tuple[float, float]

    @property
    def f_lo(self):
        return self.band[0]

    @property
    def f_hi(self):
        return self.band[1]

    @property
    def fbw(self):
        return (self.band[1] - self.band[0]) / math.sqrt(self.band[0] * self.band[1])


ROWS_NEEDED = {  # row id: (measure, kind) the generator designs to
    "gain_s21": ("s21_min_db", "min"), "nf_typ": ("nf_max_db", "max"), "nf_all": ("nf_max_db", "max"),
    "supply_current": ("supply_current_a", "max"), "supply_v": ("vcc_v", "max"), "area": ("area", "max"),
    "s11": ("s11_max_db", "max"), "stability": ("mu_min", "min"), "vce_max": ("vce_max_v", "max"),
}


def requirement(spec: dict) -> Requirement:
    """The generator's reading of a chip's table; one line naming the row on anything it needs
    and does not find."""
    where = f"spec {spec.get('_path', spec['block'])}"
    rows = {r["id"]: r for r in spec["rows"]}
    for rid, (meas, kind) in ROWS_NEEDED.items():
        r = rows.get(rid)
        if r is None:
            raise UsageError(f"{where}: the LNA generator needs a row '{rid}' ({kind} of {meas})")
        if r["measure"] != meas or r["kind"] != kind:
            raise UsageError(f"{where}: row {rid}: the generator reads it as {kind} of {meas}, "
                             f"got {r['kind']} of {r['measure']}")
    if "band_hz" not in spec:
        raise UsageError(f"{where}: band_hz: the band [f_lo, f_hi] is missing (an LNA needs one)")
    lo, hi = (float(x) for x in spec["band_hz"])
    if not 0.1e9 <= lo < hi <= 10e9:
        raise UsageError(f"{where}: band_hz: [{lo:.3g}, {hi:.3g}] Hz: the generator covers 0.1-10 GHz "
                         f"with f_lo < f_hi")
    typ = spec["corners"].get("typ")
    if typ is None:
        raise UsageError(f"{where}: corners: the generator needs a corner named 'typ'")
    sup = [c["supply"] for c in spec["corners"].values()]
    temps = [c["temp"] for c in spec["corners"].values()]
    cur = rows["supply_current"]
    p1 = rows.get("p1db_in")
    return Requirement(
        block=spec["block"], band=(lo, hi), gain_db=rows["gain_s21"]["limit"],
        nf_typ_db=rows["nf_typ"]["limit"], nf_all_db=rows["nf_all"]["limit"],
        i_max_a=cur["limit"] / cur.get("scale", 1.0), vcc=rows["supply_v"]["limit"] * rows["supply_v"].get("scale", 1.0),
        area_mm2=rows["area"]["limit"], s11_db=rows["s11"]["limit"], vce_max_v=rows["vce_max"]["limit"],
        mu_min=rows["stability"]["limit"], p1db_dbm=p1["limit"] if p1 else None,
        supply=(min(sup), max(sup)), temps=(min(temps), max(temps)))


def vt(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def bias_overhead(req: Requirement, ic: float, n: int) -> float:
    """Supply current besides the input array (A): IREF and the QREF branch (2 IC/N), the
    cascode divider, base currents; the rule's values (see bias_values)."""
    b = bias_values(req, ic, n, rc=0.0)
    return 2 * ic / n + req.vcc / (b["rd1"] + b["rd2"]) + ic / 400


def feasibility(req: Requirement, spec: dict) -> None:
    """Refuse, in one line, a requirement this topology cannot meet whatever its sizing."""
    where = f"spec {spec.get('_path', spec['block'])}"
    v_lo, v_hi = req.vcc * req.supply[0], req.vcc * req.supply[1]
    # supply: the load RC drops about the same voltage at the lowest and the highest supply
    # corner (current and sheet resistance move together within a few %); it must leave
    # 2 x VCE_MIN across the cascode at the lowest and at most 2 x vce_max at the highest, so
    # the supply's spread (v_hi - v_lo) must fit in 2 (vce_max - VCE_MIN); below, the bias stack
    # (nmos VGS + HBT VBE at the IREF pin, nmos VDS) and the cascode need >= 1.6 V
    spread = v_hi - v_lo
    if spread > 2 * (req.vce_max_v - VCE_MIN):
        raise UsageError(f"{where}: supply_v {req.vcc:g} V breaks vce_max {req.vce_max_v:g} V: its corners "
                         f"({req.supply[0]:g}-{req.supply[1]:g} x) span {spread:.2f} V, more than the "
                         f"{2 * (req.vce_max_v - VCE_MIN):.1f} V the two cascode npn13G2 can take between "
                         f"{VCE_MIN:g} V (lowest supply) and {req.vce_max_v:g} V (highest) each")
    if v_lo < 1.6:
        raise UsageError(f"{where}: supply_v {req.vcc:g} V: at its lowest corner ({req.supply[0]:g} x) "
                         f"{v_lo:.2f} V is below the 1.6 V the cascode and the IREF mirror stack need")
    if req.vcc > 3.3:
        raise UsageError(f"{where}: supply_v {req.vcc:g} V: above the 3.3 V the bias network (sg13_lv_nmos "
                         f"mirror, its drain resistor) is drawn for")
    # current: resistive shunt feedback adds at least 1 / (1.92 (1 + gm Z0)) to F - 1 even with a
    # noiseless array (its noise current against the source; RL' < 50 ohm; S11 <= -10 dB lets Rin
    # sit 1.92 x above the source); gm <= IC / VT.  Analytic: nothing is simulated or written here.
    ic = req.i_max_a - 2e-6 - req.vcc / 80e3
    if ic <= 20e-6:
        raise UsageError(f"{where}: supply_current {req.i_max_a * 1e3:g} mA: leaves no current for an "
                         f"input array after the bias branches")
    gm = ic / vt(27.0)
    nf_bound = 10 * math.log10(1 + 1 / (1.92 * (1 + gm * Z0)))
    if nf_bound > req.nf_typ_db:
        need = _current_for_nf(req, 0.0)
        raise UsageError(f"{where}: supply_current {req.i_max_a * 1e3:g} mA cannot meet nf_typ "
                         f"{req.nf_typ_db:g} dB: at this current the shunt feedback alone adds >= "
                         f"{nf_bound:.2f} dB (1/(1.92 (1 + gm Z0)), gm <= IC/VT) whatever N; it needs "
                         f">= {need * 1e3:.2f} mA")
    # gain: a transconductance into RL' < 50 ohm behind a lossless step-up match of ratio
    # <= R_STEP_MAX: GT < (gm_slow Z0)^2 R_STEP_MAX
    t_hot = req.temps[1]
    gt = (0.9 * ic / vt(t_hot) * Z0) ** 2 * R_STEP_MAX
    if 10 * math.log10(gt) < req.gain_db:
        raise UsageError(f"{where}: supply_current {req.i_max_a * 1e3:g} mA cannot meet gain_s21 "
                         f"{req.gain_db:g} dB at {t_hot:g} C: the stage's gain bound is "
                         f"{10 * math.log10(gt):.1f} dB at this current")


R_STEP_MAX = 12.0         # largest Rin / Z0 a lossless input network brings to 50 ohm (narrow bands)


def r_step_max(fbw: float) -> float:
    """Largest Rin / Z0 the external match is expected to bring within S11 over a fractional
    bandwidth fbw (Bode-Fano trend; the simulation settles it): 1.9 at an octave and more."""
    return float(min(R_STEP_MAX, 1.9 * max(1.0, 1.4 / fbw) ** 1.3))


def _current_for_nf(req: Requirement, fmin_db: float) -> float:
    f_dev = 10 ** (fmin_db / 10)
    room = 10 ** (req.nf_typ_db / 10) - f_dev
    if room <= 0:
        return float("inf")
    gm = (1 / (1.92 * room) - 1) / Z0
    return max(gm, 0) * vt(27.0) + 2e-6 + req.vcc / 80e3


# ---------------------------------------------------------------- 2. sizing (DC-based method)
def unit_noise(freq: float, corner: str = "typ", temp: float = 27.0) -> dict:
    """Per-unit noise parameters over the unit-current grid (ixla.device.sizing, eqs. (1)-(2))."""
    from ixla.device import sizing
    return sizing.unit_noise(sizing.unit_table(freq, corner, temp))


def min_nfmin(freq: float) -> float:
    return float(np.min(unit_noise(freq)["nfmin_db"]))


def array_noise(freq: float, n: int, ic: float) -> dict:
    """Fmin, Rn, Yopt of N units at total IC (log interpolation over the unit grid; Rn and Yopt
    scale with N at a fixed current per unit)."""
    from ixla.device import noise_params as npar
    u = unit_noise(freq)
    x = np.log(u["ic"])
    xi = float(np.clip(math.log(ic / n), x[0], x[-1]))
    tmin = float(np.interp(xi, x, u["tmin"]))
    rn = float(np.interp(xi, x, u["rn"])) / n
    yo = complex(np.interp(xi, x, u["yopt"].real), np.interp(xi, x, u["yopt"].imag)) * n
    return {"fmin": float(npar.f_from_tmin(tmin)), "rn": rn, "yopt": yo,
            "zopt": 1 / yo, "nfmin_db": float(npar.nf_db(npar.f_from_tmin(tmin)))}


def re_unit() -> float:
    from ixla.device import hbt_noise
    return hbt_noise.re_unit("typ", 27.0)


def hand(req: Requirement, n: int, ic: float, rf: float, rc: float, rb: float, temp: float = 27.0,
         ic_scale: float = 1.0, freq: float | None = None) -> dict:
    """Hand model of the shunt-feedback cascode (docs/hand_analysis.md): loop gain, input
    resistance, transducer gain, and F - 1 of the device (method), RF, RB and RC with the source
    the match presents (Rin / 1.5: the S11 row lets Rin sit above the source)."""
    f = freq or req.f_hi
    a = array_noise(f, n, ic)
    gm0 = ic * ic_scale / vt(temp)
    gm = gm0 / (1 + gm0 * re_unit() / n)
    rl = rc * Z0 / (rc + Z0)
    av = gm * rl - rl / rf
    rin = (rf + rl) / (1 + gm * rl)
    rs = rin / 1.5
    gs = 1 / rs
    f_dev = a["fmin"] - 1 + a["rn"] / gs * (gs - a["yopt"].real) ** 2
    f_rf = rs / rf * (1 + 1 / av) ** 2
    f_rb = rs / rb
    f_rc = 1 / (gm ** 2 * rc * rs)
    ftot = 1 + f_dev + f_rf + f_rb + f_rc
    gam = (rin - rs) / (rin + rs)
    gt = av ** 2 * rin / Z0 * (1 - gam ** 2)
    return {"n": n, "ic_a": ic, "rf": rf, "rc": rc, "gm_s": gm, "av": av, "rin": rin, "rs": rs,
            "nf_db": 10 * math.log10(ftot), "gt_db": 10 * math.log10(gt),
            "f_dev": f_dev, "f_rf": f_rf, "f_rb": f_rb, "f_rc": f_rc,
            "nfmin_db": a["nfmin_db"], "zopt": [a["zopt"].real, a["zopt"].imag], "rn": a["rn"]}


P1DB_CAL_DB = 1.3          # lna_n64: -21.1 dBm measured against -22.4 dBm by the formula below


def p1db_hand(ic: float, rc: float, gain_db: float, n: int = 64, rin: float = Z0) -> float:
    """Input P1dB estimate: the input array's swing at compression is ~0.92 VT (1 + gm rE/N)
    (class A: the collector's AC current reaches IC), the available power at Rin, calibrated on
    lna_n64 (P1DB_CAL_DB).  rc and gain_db are kept for the record's reading."""
    gm = ic / vt(27.0)
    vin = 0.92 * vt(27.0) * (1 + gm * re_unit() / n)
    return 10 * math.log10(vin ** 2 / (2 * rin) / 1e-3) + 1 + P1DB_CAL_DB


def rc_max(req: Requirement, ic: float) -> float:
    """Largest load that leaves 2 x VCE_MIN across the cascode at the lowest supply (current
    about 0.93 x there, docs/lna_design.md's corners)."""
    return (req.vcc * req.supply[0] - 2 * VCE_MIN - 0.15) / (0.93 * ic)


def bias_values(req: Requirement, ic: float, n: int, rc: float, shift: float = 0.0) -> dict:
    """The bias rules (docs/lna_design.md): cascode divider of 20 kohm; cascode base
    for equal VCE of Q1 and Q2 at typ; RM2 for ~1 V across MN2; base feed RB 7 k (rhigh)."""
    iref = ic / n
    rtot = 20e3                   # rppd w=1u: each piece stays within the device row's height
    col = req.vcc - ic * rc
    vcas = VBE_NOM + max(col, 2 * VCE_MIN) / 2 + shift     # shift: the bias step's correction
    rd2 = rtot * vcas / req.vcc
    rm2 = (req.vcc - 0.92 - 1.0) / iref
    return {"rd1": float(round(rtot - rd2, -1)), "rd2": float(round(rd2, -1)),
            "rm2": float(round(min(max(rm2, 300.0), 14e3), -1))}


def passives(req: Requirement, rf: float) -> dict:
    """Coupling and decoupling capacitors from the band (lna_n64's values at 0.5 GHz): CF a fifth
    of RF at f_lo, COUT ~70 ohm at f_lo (1..4 pF), the cascode-base and bias-node decoupling CD
    and CB scaled as 1/f_lo from 2 pF and 1 pF (at least 0.5 pF).  The caps set the cell's
    width and top row: no larger than the band needs."""
    w = 2 * math.pi * req.f_lo
    scale = min(1.0, 0.5e9 / req.f_lo)
    cf = min(max(5 / (w * rf), 0.5e-12), 4e-12)
    cout = min(max(1 / (w * 70.0), 1e-12), 4e-12)
    return {"cf": float(f"{cf:.2g}"), "cout": float(f"{cout:.2g}"),
            "cd": float(f"{max(2e-12 * scale, 0.5e-12):.2g}"), "cb": float(f"{max(1e-12 * scale, 0.5e-12):.2g}")}


def nc_rule(n: int) -> int:
    """Cascode units: N/8 (lna_n64's 8), at least 2; the search tries x1.5 and /1.5 (a larger
    cascode lowers the x1 node's impedance and the cascode's noise at the cost of area)."""
    return max(2, int(round(n / 8)))


def base_params(req: Requirement, n: int, ic: float, rf: float, rc: float, rb: float = 7e3,
                shift: float = 0.0, **kw) -> dict:
    """Every LnaParams value of a candidate: the searched ones and the rules for the rest."""
    p = {"n": int(n), "ic": float(ic), "nc": nc_rule(n), "rc": float(rc), "wrc": 4e-6, "rf": float(rf),
         "rout": 2e3, "rb": float(rb), "wrh": 0.5e-6, "lm": 1e-6, "wm": 10e-6, "ngm": 2}
    p.update(passives(req, rf))
    p.update(bias_values(req, ic, n, rc, shift))
    p.update(kw)
    return p


_AREA: dict = {}


def layout_area(req: Requirement, p: dict) -> float:
    """Bounding box (mm2) of the layout the generator draws for these values (in-process, ~1-6 s)."""
    from ixla.blocks.lna import layout as lay
    # the bbox is set by the arrays, the capacitors (top row) and the bias chains; the load and
    # feedback resistors' lengths change it by far less than the search's steps (the sign-off
    # measures the real one): they are left out of the cache key
    key = tuple(sorted((k, round(v, 15) if isinstance(v, float) else v) for k, v in p.items()
                       if k not in ("rc", "rf", "rd1", "rd2", "rm2", "ic")))
    if key not in _AREA:
        q = dict(p)
        cell = lay.lna_layout(q.pop("n"), q.pop("ic"), **q)
        _AREA[key] = lay.area_um2(cell) * 1e-6
    return _AREA[key]


def size(req: Requirement, ic: float, log=say) -> dict:
    """Step 2: (N, RF, RC) of least hand NF over N in multiples of 8, an RF grid and a few loads
    up to the headroom's largest, subject to the gain at the hottest corner (hand model, 0.5 dB
    over the row), the input network's step-up and -- where the rows allow it -- the P1dB row;
    then the area row on the generator's own layout of the best ones, in order.  The table of N
    against the hand figures goes to the record."""
    from ixla.blocks.array.layout import MAX_N
    rcm = float(round(min(rc_max(req, ic), 1000.0), -1))
    rb = 7e3
    rmax = r_step_max(req.fbw) * Z0
    t_hot = req.temps[1]
    table = []
    for n in range(N_STEP, MAX_N + 1, N_STEP):
        if not 20e-6 <= ic / n <= 2e-3:
            continue
        best_n = None
        for rc in (rcm, 0.8 * rcm, 0.6 * rcm, 0.45 * rcm):
            rc = float(round(rc, -1))
            for rf in np.geomspace(300, 20e3, 40):
                h = hand(req, n, ic, float(rf), rc, rb)
                hs = hand(req, n, ic, float(rf), rc, rb, temp=t_hot, ic_scale=0.93)
                if h["rin"] > rmax or hs["gt_db"] < req.gain_db + 0.5:
                    continue
                p1 = p1db_hand(ic, rc, h["gt_db"], n, h["rin"])
                p1_ok = req.p1db_dbm is None or p1 >= req.p1db_dbm + 0.5
                row = dict(h, gt_slow_db=hs["gt_db"], p1db_dbm=p1, p1db_ok=p1_ok)
                score = (not p1_ok, round(h["nf_db"], 3))
                if best_n is None or score < best_n[0]:
                    best_n = (score, row)
        if best_n is not None:
            table.append(best_n[1])
    if not table:
        raise UsageError(f"{req.block}: no N <= {MAX_N} meets gain_s21 {req.gain_db:g} dB at the hottest corner "
                         f"in the hand model at IC {ic * 1e3:.2f} mA")
    # the area row on the generator's own layout: the largest N that fits (area grows with N),
    # found by bisection over the table's N
    def area(r):
        if "area_mm2" not in r:
            r["area_mm2"] = layout_area(req, base_params(req, r["n"], ic, r["rf"], r["rc"], rb))
            log(f"  sizing: N={r['n']:3d} RF={r['rf']:6.0f} RC={r['rc']:4.0f}: hand NF {r['nf_db']:.3f} dB, "
                f"GT {r['gt_db']:.1f} / {r['gt_slow_db']:.1f} dB (typ / {t_hot:g} C), Rin {r['rin']:.0f} ohm, "
                f"P1dB {r['p1db_dbm']:.1f} dBm; layout {r['area_mm2']:.4f} mm2")
        return r["area_mm2"]
    lo, hi = 0, len(table) - 1
    fit = area(table[0]) <= req.area_mm2 * 0.98
    if fit:
        while lo < hi:
            mid = (lo + hi + 1) // 2
            if area(table[mid]) <= req.area_mm2 * 0.98:
                lo = mid
            else:
                hi = mid - 1
    allowed = table[:lo + 1]
    pref = [r for r in allowed if r["p1db_ok"]] or allowed
    best = min(pref, key=lambda r: (round(r["nf_db"], 2), r["n"]))   # within 0.01 dB: the smaller array
    area(best)
    return {"n": best["n"], "rf": float(round(best["rf"], -1)), "rc": best["rc"], "rb": rb, "hand": best,
            "table": table, "rin_max_ohm": rmax, "area_fits": fit,
            "p1db_reachable": req.p1db_dbm is None or any(
                r["p1db_dbm"] >= req.p1db_dbm + MARGIN["p1db_db"] and r["nf_db"] <= req.nf_typ_db for r in table)}


# ---------------------------------------------------------------- 3. search (simulation in a bounded loop)
@dataclass
class Candidate:
    p: dict                                  # LnaParams values
    figures: dict = field(default_factory=dict)
    match: list = field(default_factory=list)
    violations: dict = field(default_factory=dict)
    nf_typ_db: float = float("inf")
    secondary: float = 0.0                   # P1dB shortfall when that row does not steer (search)

    @property
    def ok(self) -> bool:
        return not self.violations

    def key(self):
        """The least total shortfall first (each row's in its unit: dB, mA, 0.001 mm2, V), then
        the least NF typ."""
        return (round(-sum(self.violations.values()), 2), self.secondary, round(self.nf_typ_db, 3), self.p["n"])

    def line(self) -> str:
        f = self.figures
        txt = (f"N={self.p['n']:3d} IC={self.p['ic'] * 1e3:.2f} mA RF={self.p['rf']:5.0f} RC={self.p['rc']:4.0f}: "
               f"NF {self.nf_typ_db:.3f} dB (typ), {f.get('nf_all_db', float('nan')):.2f} dB (worst), "
               f"S21 >= {f.get('s21_min_db', float('nan')):.2f} dB, S11 <= {f.get('s11_max_db', float('nan')):.2f} dB, "
               f"I {f.get('i_max_a', float('nan')) * 1e3:.2f} mA, VCE {f.get('vce_min_v', float('nan')):.2f}.."
               f"{f.get('vce_max_v', float('nan')):.2f} V, area {f.get('area_mm2', float('nan')):.4f} mm2")
        if "p1db_dbm" in f:
            txt += f", P1dB {f['p1db_dbm']:.1f} dBm"
        return txt + (" ok" if self.ok else "  [" + ", ".join(f"{k} {v:+.2g}" for k, v in self.violations.items()) + "]")


def _vce_all(sim, params) -> dict:
    """VCE of every npn13G2 and the supply current, from an op_lna.cir run."""
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams, devices
    pr = LnaParams(**params)
    node = lb.op_node(sim.text("op.txt"), pr)
    vce = {d.name.rsplit("_", 1)[0]: node(d.nodes[0]) - node(d.nodes[2]) for d in devices(pr) if d.kind == "npn"}
    op = lb.op_figures(sim, pr, pr.iref)
    return {"vce": vce, "supply_current_a": op["supply_current_a"], "vce_max_v": op["vce_max_v"]}


def _nf_t0(nf_sp_db, temp_c):
    """ngspice's .sp NF (source at the circuit temperature T) -> F(T0): (F - 1) T / T0."""
    f = 10 ** (np.asarray(nf_sp_db) / 10)
    return 10 * np.log10(1 + (f - 1) * (temp_c + 273.15) / 290.0)


class Evaluator:
    """Simulates candidates of one chip: cell two-port and operating point at every corner, the
    fitted match, the rows the generator designs to.  Bounded: at most `budget` evaluations."""

    def __init__(self, chip, req: Requirement, budget: int = SEARCH_MAX, log=say, starts: int = 4):
        self.chip, self.req, self.budget, self.log, self.starts = chip, req, budget, log, starts
        self.done: dict = {}
        self.count = 0
        self.x0 = None                    # the leader's ladder: first start of the next fits
        self.delta = None                 # {corner: extracted - schematic two-port} (post-layout pass)

    def _key(self, p):
        return tuple(sorted((k, round(v, 12) if isinstance(v, float) else v) for k, v in p.items()))

    def __call__(self, p: dict, tag: str = "") -> Candidate | None:
        k = self._key(p)
        if k in self.done:
            return self.done[k]
        if self.count >= self.budget:
            return None
        self.count += 1
        t0 = time.monotonic()
        c = self.evaluate(p)
        self.done[k] = c
        self.log(f"  search [{self.count}/{self.budget}] {tag:10s} {c.line()}  ({time.monotonic() - t0:.0f} s)")
        return c

    def evaluate(self, p: dict, match: list | None = None) -> Candidate:
        """Simulate p; the match is fitted (from the search's leader's ladder as first start)
        unless given."""
        from ixla.blocks.lna import benches as lb, match as lm
        from ixla.blocks.lna.netlist import LnaParams, cell_name, write
        from ixla.sim.ngspice import run_many
        req, chip = self.req, self.chip
        pr = LnaParams(**p)
        sp_ = chip.spec
        tag = "gen_" + hashlib.sha1(repr(self._key(p)).encode()).hexdigest()[:10]
        net = write(pr.n, pr.ic, outdir=BUILD / "gen" / chip.block / tag, block=chip.block,
                    **{k: v for k, v in asdict(pr).items() if k not in ("n", "ic")})
        cell = cell_name(pr.n, chip.block)
        corners = list(sp_["corners"])
        calls = []
        for cn in corners:
            c = sp_["corners"][cn]
            base = dict(netlist=net.resolve(), cell=cell, corner=lb.corner_block(c), temp=c["temp"],
                        vcc=round(req.vcc * c["supply"], 4), iref=pr.iref, **lb.dut(pr, cell))
            calls.append(("sp_lna.cir", f"{chip.block}_gen_{cn}_twoport",
                          dict(base, match=lb.DC_BLOCK, fstart=req.f_lo, fstop=req.f_hi, npts=11, sweep="lin")))
            calls.append(("op_lna.cir", f"{chip.block}_gen_{cn}_op", dict(base, match=lb.DC_BLOCK)))
        sims = run_many(calls)
        data = {cn: sims[2 * i].data("sp") for i, cn in enumerate(corners)}
        ops = {cn: _vce_all(sims[2 * i + 1], p) for i, cn in enumerate(corners)}
        if self.delta:            # the extracted cell estimated: this schematic + the measured shift
            est = {("sch", cn): d for cn, d in data.items()}
            est.update({("pex", cn): shifted(d, self.delta[cn]) for cn, d in data.items()})
            data = est
        cand = Candidate(dict(p))
        fig = cand.figures
        fig["i_max_a"] = max(o["supply_current_a"] for o in ops.values())
        fig["i_typ_a"] = ops["typ"]["supply_current_a"] if "typ" in ops else fig["i_max_a"]
        fig["vce_max_v"] = max(o["vce_max_v"] for o in ops.values())
        fig["vce_min_v"] = min(min(o["vce"][q] for q in ("Q1", "Q2")) for o in ops.values())
        fig["vce"] = {cn: {q: round(o["vce"][q], 3) for q in ("Q1", "Q2")} for cn, o in ops.items()}
        fig["area_mm2"] = layout_area(req, p)
        kinds = list(lm.LADDER6)
        if match is None:
            v = None
            x0 = [e["value"] for e in self.x0] if self.x0 else None
            for s11, s21 in ((req.s11_db - MARGIN["s11_db"], req.gain_db + MARGIN["gain_db"]),
                             (req.s11_db - NEED["s11_db"], req.gain_db + NEED["gain_db"])):
                try:
                    v, _ = lm.optimise(data, kinds, s11, s21, seed=0, starts=2 if x0 else self.starts, x0=x0)
                    break
                except ValueError:
                    continue
            if v is None:           # no feasible ladder: the best compromise, for the record
                v = compromise(data, kinds, req, x0, NEED)
            cand.match = [{"kind": kd, "value": float(f"{x:.4g}")} for kd, x in zip(kinds, v)]
        else:
            cand.match = match
            kinds, v = [e["kind"] for e in match], [e["value"] for e in match]
        s11s, s21s, nfs = [], [], {}
        for cn, d in data.items():
            a, b, nf, _ = lm.cascade(d, kinds, v)
            s11s.append(float(a.max()))
            s21s.append(float(b.min()))
            c = cn[-1] if isinstance(cn, tuple) else cn
            nfs[c] = max(nfs.get(c, -99.0), float(np.max(_nf_t0(nf, sp_["corners"][c]["temp"]))))
        fig.update(s11_max_db=max(s11s), s21_min_db=min(s21s), nf_all_db=max(nfs.values()), nf_by_corner=nfs)
        cand.nf_typ_db = nfs.get("typ", max(nfs.values()))
        viol = {}

        def need(name, margin, tol=1e-3):
            if margin < -tol:
                viol[name] = margin
        need("gain", fig["s21_min_db"] - req.gain_db - NEED["gain_db"])
        need("s11", req.s11_db - NEED["s11_db"] - fig["s11_max_db"])
        need("nf_typ", req.nf_typ_db - cand.nf_typ_db)
        need("nf_all", req.nf_all_db - MARGIN["nf_all_db"] - fig["nf_all_db"])
        need("current", 1e3 * (req.i_max_a * (1 - MARGIN["current"] / 2) - fig["i_max_a"]))
        need("vce_max", req.vce_max_v - MARGIN["vce_v"] - fig["vce_max_v"])
        need("vce_min", fig["vce_min_v"] - VCE_MIN + 0.05)
        need("area", 1e3 * (req.area_mm2 * 0.99 - fig["area_mm2"]))
        cand.violations = viol
        return cand

    def p1db(self, cand: Candidate) -> float:
        """Input P1dB of a candidate with its match (the transient bench, short form, typ)."""
        from ixla.blocks.lna import benches as lb
        from ixla.blocks.lna.netlist import LnaParams
        pr = LnaParams(**cand.p)
        d = dict(self.chip.design, params=cand.p, match=cand.match, vcc=self.req.vcc)
        from ixla.blocks.lna.chip import Chip
        ch = Chip(self.chip.block, self.chip.spec, d, self.chip.design_path)
        r = lb.characterize(view="gen", corners=["typ"], params=pr, write_json=False, benches=("p1db",),
                            tag=f"{self.chip.block}_gen_p1db", chip=ch)
        v = r["typ"].get("p1db_in_dbm", float("nan"))
        cand.figures["p1db_dbm"] = v
        if self.req.p1db_dbm is not None and not v >= self.req.p1db_dbm + 0.3:
            cand.violations["p1db"] = (v if math.isfinite(v) else -99) - self.req.p1db_dbm - 0.3
        return v


def compromise(data: dict, kinds, req: Requirement, x0=None, need: dict | None = None) -> list[float]:
    """The ladder of least worst shortfall t (dB) against S11 and S21 at every case in `data`
    and NF typ (.sp, the design's limit): minimise t subject to S11 <= limit + t,
    S21 >= limit - t, NF_typ <= limit + t (SLSQP on log values).  What a candidate without a
    feasible match is recorded with, and the refit's last resort."""
    from scipy.optimize import minimize
    from ixla.blocks.lna import match as lm
    lo = np.log([lm.BOUNDS[k][0] for k in kinds])
    hi = np.log([lm.BOUNDS[k][1] for k in kinds])
    typ = [cn for cn in data if cn == "typ" or (isinstance(cn, tuple) and cn[-1] == "typ")]
    need = need or {}

    def g(x):
        v, t = np.exp(x[:-1]), x[-1]
        out = []
        for cn, d in data.items():
            s11, s21, nf, _ = lm.cascade(d, kinds, v)
            out += [req.s11_db - need.get("s11_db", 0) + t - s11, s21 - req.gain_db - need.get("gain_db", 0) + t]
            if cn in typ:
                out.append(req.nf_typ_db + t - nf)
        return np.concatenate(out)
    rng = np.random.default_rng(0)
    starts = ([np.log(x0)] if x0 is not None else []) + [rng.uniform(lo, hi) for _ in range(4)]
    best = None
    for xs in starts:
        r = minimize(lambda x: x[-1], np.append(xs, 20.0), method="SLSQP",
                     constraints=[{"type": "ineq", "fun": g}], bounds=list(zip(lo, hi)) + [(-5.0, 40.0)],
                     options={"maxiter": 300})
        if g(r.x).min() > -1e-3 and (best is None or r.x[-1] < best[-1]):
            best = r.x
    if best is None:
        return [float(v) for v in (x0 if x0 is not None else np.exp((lo + hi) / 2))]
    return [float(v) for v in np.exp(best[:-1])]


def trim_bias(chip, req: Requirement, n: int, ic: float, rf: float, rc: float, rb: float, log=say,
              extra: dict | None = None, shift: float = 0.0) -> tuple[float, float, list]:
    """Step 4: IC so that the supply current holds at every corner with MARGIN['current'] to
    spare, and the cascode base so that Q1 and Q2 share the headroom at the corner with the
    least (operating-point benches at every corner; at most 3 rounds)."""
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams, cell_name, write
    from ixla.sim.ngspice import run_many
    rounds = []
    target = req.i_max_a * (1 - MARGIN["current"])
    for k in range(3):
        p = dict(base_params(req, n, ic, rf, rc, rb, shift), **(extra or {}))
        pr = LnaParams(**p)
        net = write(n, ic, outdir=BUILD / "gen" / chip.block / f"bias_{k}", block=chip.block,
                    **{a: v for a, v in asdict(pr).items() if a not in ("n", "ic")})
        corners = list(chip.spec["corners"])
        calls = [("op_lna.cir", f"{chip.block}_gen_bias_{cn}",
                  dict(netlist=net.resolve(), cell=cell_name(n, chip.block), **lb.dut(pr, cell_name(n, chip.block)),
                       corner=lb.corner_block(chip.spec["corners"][cn]), temp=chip.spec["corners"][cn]["temp"],
                       vcc=round(req.vcc * chip.spec["corners"][cn]["supply"], 4), iref=pr.iref, match=lb.DC_BLOCK))
                 for cn in corners]
        ops = {cn: _vce_all(sm, p) for cn, sm in zip(corners, run_many(calls))}
        imax = max(o["supply_current_a"] for o in ops.values())
        wc = min(ops, key=lambda cn: min(ops[cn]["vce"]["Q1"], ops[cn]["vce"]["Q2"]))
        d = (ops[wc]["vce"]["Q2"] - ops[wc]["vce"]["Q1"]) / 2
        rounds.append({"ic_a": ic, "shift_v": round(shift, 4), "i_max_a": imax, "worst_corner": wc,
                       "vce_q1": round(ops[wc]["vce"]["Q1"], 3), "vce_q2": round(ops[wc]["vce"]["Q2"], 3)})
        log(f"  bias [{k + 1}/3]: IC {ic * 1e3:.3f} mA -> supply current {imax * 1e3:.3f} mA at worst "
            f"(target {target * 1e3:.2f}); at {wc}: VCE Q1 {ops[wc]['vce']['Q1']:.3f} V, Q2 {ops[wc]['vce']['Q2']:.3f} V")
        ic_new = ic * target / imax
        if abs(ic_new / ic - 1) < 0.004 and abs(d) < 0.02:
            break
        ic, shift = ic_new, shift + d
    return ic, shift, rounds


def search(chip, req: Requirement, sized: dict, ic: float, log=say, budget: int = SEARCH_MAX,
           shift: float = 0.0) -> tuple[Candidate, list]:
    """Step 3: from the hand point, a coordinate search on simulated candidates over RF (x0.8,
    x1.25), N (+-8), the cascode NC (x0.67, x1.5), RC (x0.8, x1.2) and COUT (x0.7, x1.4); move to
    the first neighbour that improves (least total shortfall, then NF typ), trying the last
    successful move first, at most `budget` simulations.  With a P1dB row, the transient is run
    on each new leader; its neighbours carry the hand estimate shifted by the leader's measured
    offset."""
    from ixla.blocks.array.layout import MAX_N
    ev = Evaluator(chip, req, budget, log)
    rb = sized["rb"]
    rcm = rc_max(req, ic)

    def mk(n, rf, rc, nc, cout):
        p = base_params(req, n, ic, float(round(rf, -1)), float(round(min(rc, rcm), -1)), rb, shift)
        p["nc"] = int(max(2, min(MAX_N, round(nc))))
        p["cout"] = float(f"{min(max(cout, 0.5e-12), 6e-12):.2g}")
        return p
    p0 = base_params(req, sized["n"], ic, sized["rf"], sized["rc"], rb, shift)
    cur = ev(mk(sized["n"], sized["rf"], sized["rc"], p0["nc"], p0["cout"]), "hand")
    ev.x0 = cur.match
    offset = None
    # a P1dB row the hand model cannot reach together with the gain and NF rows (no N, RF, RC in
    # step 2 meets all three: they want Rin in opposite directions) is no shortfall of the search:
    # among candidates that meet every other row with NF typ 0.05 dB under its limit, the higher
    # (estimated) P1dB wins; the chosen design's is measured and reported
    reach = sized.get("p1db_reachable", True)
    # (then no transient runs in the search: the hand estimate, calibrated on lna_n64, ranks the
    # candidates and the sign-off measures the chosen design's P1dB)
    if req.p1db_dbm is not None:
        if reach:
            offset = _p1db_leader(ev, cur, req)
        else:
            offset = 0.0
            _p1db_estimate(cur, req, offset, False)
            _secondary(cur, req)
    tried = [cur]
    moves = [("RF x1.25", "rf", 1.25), ("RF x0.8", "rf", 0.8), ("NC x1.5", "nc", 1.5), ("COUT x0.7", "cout", 0.7),
             ("N -8", "n", -N_STEP), ("N +8", "n", N_STEP), ("NC x0.67", "nc", 1 / 1.5), ("RC x0.8", "rc", 0.8),
             ("RC x1.2", "rc", 1.2), ("COUT x1.4", "cout", 1.4)]
    last = None
    for rnd in range(3):                  # a P1dB measured short of its row starts another round
        while ev.count < ev.budget:
            q = cur.p
            # first improvement, the last successful move first (it tends to pay again); the rows
            # short first: P1dB wants less gain (lower RF, smaller N), the area a smaller N or COUT
            order = ([last] if last else []) + [m for m in moves if m is not last]
            if "p1db" in cur.violations or "area" in cur.violations:
                order.sort(key=lambda m: m[0] not in ("RF x0.8", "N -8", "COUT x0.7"))
            moved = False
            for m in order:
                name, k, f = m
                v = {"n": q["n"], "rf": q["rf"], "rc": q["rc"], "nc": q["nc"], "cout": q["cout"]}
                v[k] = v[k] + f if k == "n" else v[k] * f
                if not N_STEP <= v["n"] <= MAX_N or not 20e-6 <= ic / v["n"] <= 2e-3 or v["rf"] < 100:
                    continue
                c = ev(mk(v["n"], v["rf"], v["rc"], v["nc"], v["cout"]), name)
                if c is None:
                    break
                if offset is not None and "p1db_dbm" not in c.figures:
                    _p1db_estimate(c, req, offset, reach)
                if offset is not None and not reach:
                    _secondary(c, req)
                tried.append(c)
                if c.key() < cur.key():
                    cur, last, moved = c, m, True
                    ev.x0 = cur.match
                    break
            if not moved:
                break
        # the leader's P1dB measured (the transient is the search's most costly bench: once per round)
        if offset is None or "p1db_dbm" in cur.figures or not reach:
            break
        offset = _p1db_leader(ev, cur, req)
        if "p1db" not in cur.violations or ev.count >= ev.budget:
            break
        for c in tried:                    # re-estimate with the new offset
            if "p1db_dbm" not in c.figures:
                c.violations.pop("p1db", None)
                _p1db_estimate(c, req, offset)
        better = [c for c in tried if c.key() < cur.key()]
        if better:
            cur = min(better, key=Candidate.key)
            ev.x0 = cur.match
    return cur, tried


def _p1db_hand_of(c: Candidate, req: Requirement) -> float:
    p = c.p
    h = hand(req, p["n"], p["ic"], p["rf"], p["rc"], p["rb"], freq=req.f_lo)
    return p1db_hand(p["ic"], p["rc"], h["gt_db"], p["n"], h["rin"])


def _p1db_leader(ev, c: Candidate, req: Requirement) -> float:
    """Measure a leader's P1dB; return measured - hand (the offset its neighbours carry)."""
    v = ev.p1db(c)
    return (v if math.isfinite(v) else -99.0) - _p1db_hand_of(c, req)


def _p1db_estimate(c: Candidate, req: Requirement, offset: float, violation: bool = True) -> None:
    v = _p1db_hand_of(c, req) + offset
    c.figures["p1db_est_dbm"] = v
    if violation and not v >= req.p1db_dbm + 0.3:
        c.violations["p1db"] = v - req.p1db_dbm - 0.3


def _secondary(c: Candidate, req: Requirement) -> None:
    """P1dB shortfall (0.1 dB steps) of a candidate meeting every row with NF typ 0.05 dB to
    spare; 99 for the others (their NF decides)."""
    v = c.figures.get("p1db_dbm", c.figures.get("p1db_est_dbm"))
    if v is None or c.violations or c.nf_typ_db > req.nf_typ_db - 0.05:
        c.secondary = 99.0
    else:
        c.secondary = round(max(req.p1db_dbm + MARGIN["p1db_db"] - v, 0.0), 1)


# ---------------------------------------------------------------- the design record
def spec_digest(spec: dict) -> str:
    """Digest of the table's content (what the design answers to), not of its formatting.  A
    corner's interconnect RC (`rc`, pvt `rc`) counts only where it is not the extraction's own
    (ixla.signoff.pex.RC_CORNER): every design was made and checked at that RC before the tables
    stated it, so stating it changes no record's digest, and another RC would."""
    from ixla.signoff.pex import RC_CORNER
    body = {k: v for k, v in spec.items() if not k.startswith("_")}
    if "corners" in body:
        body["corners"] = {n: {k: v for k, v in c.items() if not (k == "rc" and v == RC_CORNER)}
                           for n, c in body["corners"].items()}
    if "pvt" in body and body["pvt"].get("rc") == [RC_CORNER]:
        body["pvt"] = {k: v for k, v in body["pvt"].items() if k != "rc"}
    return hashlib.sha1(json.dumps(body, sort_keys=True, default=str).encode()).hexdigest()[:16]


def bench_freqs(req: Requirement) -> dict:
    """P1dB tone: 2 GHz when the band holds it (the LNA table's frequency), else the band's
    centre to 10 MHz; Monte Carlo NF: the P1dB tone +- 50 MHz."""
    f = 2e9 if req.f_lo <= 2e9 <= req.f_hi else round((req.f_lo + req.f_hi) / 2 / 1e7) * 1e7
    return {"p1db_hz": float(f), "mc_hz": [float(f - 50e6), float(f + 50e6)]}


def _short(x):
    if isinstance(x, float):
        return float(f"{x:.5g}")
    if isinstance(x, dict):
        return {k: _short(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_short(v) for v in x]
    if isinstance(x, (np.floating, np.integer)):
        return _short(x.item())
    if isinstance(x, np.bool_):
        return bool(x)
    return x


def write_yaml_atomic(path: Path, data: dict, header: str = "") -> None:
    import yaml
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(header + yaml.safe_dump(data, sort_keys=False, width=110, default_flow_style=None))
    os.replace(tmp, path)


def design_search(spec: dict, req: Requirement, log=say, budget: int = SEARCH_MAX) -> dict:
    """Steps 2-4: the design record (without the post-layout refit of the match)."""
    from ixla.blocks.lna.chip import Chip, DESIGNS
    t0 = time.monotonic()
    fr = bench_freqs(req)
    ic = (req.i_max_a * (1 - MARGIN["current"]) - bias_overhead(req, req.i_max_a * 0.8, 64)) / 1.10
    log(f"{req.block}: step 2, sizing by the DC-based noise method at {req.f_hi / 1e9:.3g} GHz "
        f"(IC {ic * 1e3:.2f} mA from the {req.i_max_a * 1e3:g} mA budget)")
    sz = size(req, ic, log)
    log(f"{req.block}: sized N={sz['n']} RF={sz['rf']:.0f} RC={sz['rc']:.0f} (hand NF {sz['hand']['nf_db']:.3f} dB); "
        f"step 4 first, bias at the hand point")
    if not sz["p1db_reachable"]:
        log(f"{req.block}: the hand model meets p1db_in {req.p1db_dbm:g} dBm with no N, RF, RC that keeps "
            f"gain_s21 at the hottest corner and nf_typ (best {max(r['p1db_dbm'] for r in sz['table']):.1f} dBm): "
            f"the search optimises the other rows and reports P1dB")
    design = {"block": req.block, "vcc": float(req.vcc), "mc_seed": 12345, **fr}
    chip = Chip(req.block, spec, dict(design, params={}, match=[]), DESIGNS / f"{req.block}.yaml")
    ic, shift, rounds = trim_bias(chip, req, sz["n"], ic, sz["rf"], sz["rc"], sz["rb"], log)
    log(f"{req.block}: step 3, search (at most {budget} simulated candidates)")
    best, tried = search(chip, req, sz, ic, log, budget, shift)
    log(f"{req.block}: chosen {best.line()}")
    # the chosen candidate's own current and headroom (its N, NC, RC differ from the hand point's)
    q = best.p
    extra = {k: q[k] for k in ("nc", "cout")}
    ic2, shift2, rounds2 = trim_bias(chip, req, q["n"], q["ic"], q["rf"], q["rc"], q["rb"], log, extra, shift)
    if (ic2, shift2) != (q["ic"], shift):
        ev = Evaluator(chip, req, 1, log)
        ev.x0 = best.match
        best = ev(dict(base_params(req, q["n"], ic2, q["rf"], q["rc"], q["rb"], shift2), **extra), "re-biased") or best
        rounds += rounds2
        ic, shift = ic2, shift2
    if req.p1db_dbm is not None and "p1db_dbm" not in best.figures and sz["p1db_reachable"]:
        Evaluator(chip, req, 0, log).p1db(best)
    design["params"] = {k: _short(v) for k, v in best.p.items()}
    design["match"] = best.match
    hand_best = sz["hand"]
    design["record"] = _short({
        "generator_version": VERSION,
        "requirement": {k: (list(v) if isinstance(v, tuple) else v) for k, v in asdict(req).items()},
        "sizing": {"method": "DC-based noise method (eqs. (1)-(2)), unit table at f_hi, N parallel units, in the "
                             "hand model of the shunt-feedback stage (ixla.blocks.lna.generator.hand)",
                   "freq_hz": req.f_hi, "ic_a": ic, "n": sz["n"], "rf_ohm": sz["rf"], "rc_ohm": sz["rc"],
                   "rb_ohm": sz["rb"], "rin_max_ohm": sz["rin_max_ohm"], "p1db_reachable": sz["p1db_reachable"],
                   "hand": {k: hand_best[k] for k in ("nf_db", "gt_db", "gt_slow_db", "rin", "rs", "av", "gm_s",
                                                      "f_dev", "f_rf", "f_rb", "f_rc", "nfmin_db", "zopt", "rn",
                                                      "p1db_dbm", "area_mm2") if k in hand_best},
                   "table": [{"n": r["n"], "rf": round(r["rf"]), "rc": r["rc"], "nf_db": r["nf_db"], "gt_db": r["gt_db"],
                              "gt_slow_db": r["gt_slow_db"], "rin": r["rin"], "nfmin_db": r["nfmin_db"],
                              "zopt": r["zopt"], "p1db_dbm": r["p1db_dbm"],
                              **({"area_mm2": r["area_mm2"]} if "area_mm2" in r else {})} for r in sz["table"]]},
        "bias": {"rounds": rounds, "vcas_shift_v": shift},
        "search": [{"n": c.p["n"], "rf": c.p["rf"], "rc": c.p["rc"], "nf_typ_db": c.nf_typ_db,
                    "nf_all_db": c.figures.get("nf_all_db"), "s21_min_db": c.figures.get("s21_min_db"),
                    "s11_max_db": c.figures.get("s11_max_db"), "i_max_a": c.figures.get("i_max_a"),
                    "area_mm2": c.figures.get("area_mm2"), "p1db_dbm": c.figures.get("p1db_dbm"),
                    "violations": c.violations} for c in tried],
        "chosen": {"nf_typ_db": best.nf_typ_db, **{k: v for k, v in best.figures.items() if k != "vce"},
                   "vce": best.figures.get("vce"), "violations": best.violations},
        "search_seconds": None,
    })
    design["record"]["search_seconds"] = round(time.monotonic() - t0)
    return design


def refit_match(chip, pex_netlist: Path, log=say) -> tuple[list, dict]:
    """The external match fitted on the schematic and the extracted cell together (every corner
    of both), from the design's match; (match, figures of the fit)."""
    from ixla.blocks.lna import match as lm
    req = requirement(chip.spec)
    pr = chip.params
    data = {("sch", cn): d for cn, d in lm.cell_twoport(pr, chip.design["vcc"], chip=chip, npts=11,
                                                         tag="gen_refit").items()}
    data.update({("pex", cn): d for cn, d in lm.cell_twoport(pr, chip.design["vcc"], chip=chip, npts=11,
                                                              tag="gen_refit_pex", netlist=pex_netlist,
                                                              cell=chip.cell).items()})
    kinds = [e["kind"] for e in chip.design["match"]]
    x0 = [e["value"] for e in chip.design["match"]]
    fit = None
    for s11, s21 in ((req.s11_db - MARGIN["s11_db"], req.gain_db + MARGIN["gain_db"]),
                     (req.s11_db - NEED["s11_db"], req.gain_db + NEED["gain_db"]),
                     (req.s11_db - 0.05, req.gain_db + 0.05)):
        try:
            v, cost = lm.optimise(data, kinds, s11, s21, seed=0, starts=4, x0=x0)
            fit = {"s11_limit_db": s11, "s21_floor_db": s21}
            break
        except ValueError:
            continue
    if fit is None:
        v = compromise(data, kinds, req, x0)
        fit = {"s11_limit_db": None, "s21_floor_db": None,
               "note": "no ladder meets S11 and S21 on both netlists: least worst shortfall"}
        log(f"{chip.block}: refit: no ladder meets S11/S21 on both netlists; the least-shortfall one is taken")
    fit["level"] = 0 if fit.get("s11_limit_db") == req.s11_db - MARGIN["s11_db"] else \
        1 if fit.get("s11_limit_db") == req.s11_db - NEED["s11_db"] else 2
    out = {}
    for (view, cn), d in data.items():
        a, b, nf, _ = lm.cascade(d, kinds, v)
        out[f"{view}_{cn}"] = {"s11_max_db": float(a.max()), "s21_min_db": float(b.min()),
                               "nf_max_db": float(np.max(_nf_t0(nf, chip.spec["corners"][cn]["temp"])))}
    fit["cases"] = out
    log(f"{chip.block}: match refitted on schematic + extracted: NF typ "
        f"{out.get('sch_typ', {}).get('nf_max_db', float('nan')):.3f} / {out.get('pex_typ', {}).get('nf_max_db', float('nan')):.3f} dB "
        f"(sch / pex), S11 <= {max(x['s11_max_db'] for x in out.values()):.2f} dB")
    delta = {cn: {k: data[("pex", cn)][k] - data[("sch", cn)][k] for k in DELTA_KEYS}
             for cn in chip.spec["corners"]}
    return [{"kind": k, "value": float(f"{x:.4g}")} for k, x in zip(kinds, v)], _short(fit), delta


DELTA_KEYS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2", "NFmin", "Rn", "SOpt")


def shifted(d: dict, delta: dict) -> dict:
    """Two-port data d moved by an extraction's shift (extracted - schematic, same grid)."""
    out = dict(d)
    for k, v in delta.items():
        out[k] = d[k] + v
    return out


def post_layout_search(chip, req: Requirement, cand_p: dict, match: list, delta: dict, log=say,
                       budget: int = 6) -> Candidate:
    """Step 6b, when the refit on both netlists leaves less than the design margins: a bounded
    coordinate search over what barely moves the layout (RF, RC, COUT), each candidate's match
    fitted on its schematic and on its estimated extraction (schematic + the measured shift).
    The first candidate that meets every row with the margins ends it (each costs a re-layout
    and extraction only once: the winner's)."""
    ev = Evaluator(chip, req, budget, log)
    ev.delta, ev.x0 = delta, match
    cur = ev(dict(cand_p), "as laid out")
    if cur is not None and cur.ok:        # its own fit (other starts) meets every row: keep the cell
        return cur
    while cur is not None and ev.count < ev.budget:
        q = cur.p
        nbrs = []
        for name, k, f in (("RF x0.85", "rf", 0.85), ("RF x1.18", "rf", 1.18), ("RC x0.85", "rc", 0.85),
                           ("RC x1.15", "rc", 1.15), ("COUT x0.8", "cout", 0.8), ("COUT x1.25", "cout", 1.25)):
            p = dict(q)
            p[k] = float(round(q[k] * f, -1)) if k != "cout" else float(f"{q[k] * f:.2g}")
            if k == "rc" and p[k] > rc_max(req, q["ic"]):
                continue
            c = ev(p, name)
            if c is None:
                break
            nbrs.append(c)
            if c.ok:                      # every row met with its margins: no need to look further
                return c
        if not nbrs:
            break
        best = min(nbrs, key=Candidate.key)
        if best.key() >= cur.key():
            break
        cur = best
        ev.x0 = cur.match
    return cur


@dataclass
class Stage:
    name: str
    seconds: float


def generate(spec_path: Path, form: str = "short", force_search: bool = False, designs: Path | None = None,
             docs: Path | None = None, log=say, budget: int = SEARCH_MAX, datasheet: bool = True) -> dict:
    """Spec file -> design record -> signed-off LNA: results in build/results/<block>_*.json,
    the design note and the datasheet.  Returns a summary (stage times, failing rows)."""
    from ixla.check import spec as spec_mod
    from ixla.blocks.lna.chip import Chip, DESIGNS
    t_all = time.monotonic()
    stages: list[Stage] = []

    def stage(name, t):
        stages.append(Stage(name, round(time.monotonic() - t, 1)))
        log(f"{req.block}: [{name}] {stages[-1].seconds:.0f} s")

    spec = spec_mod.load(path=Path(spec_path))
    fam = spec.get("family", spec["block"])
    if fam != "lna":
        raise UsageError(f"spec {spec_path}: family: {fam!r}: the LNA generator serves specs with family: lna")
    req = requirement(spec)
    feasibility(req, spec)                 # nothing is written before here
    designs = Path(designs or DESIGNS)
    docs = Path(docs or ROOT / "docs")
    rec_path = designs / f"{req.block}.yaml"
    digest = spec_digest(spec)
    design = None
    if rec_path.is_file() and not force_search:
        from ixla.blocks.lna.benches import design as load_design
        d = load_design(rec_path)
        if d.get("spec_digest") == digest and d.get("record", {}).get("generator_version") == VERSION:
            design = d
            log(f"{req.block}: design record {rec_path} answers this table (digest {digest}): reused")
    t = time.monotonic()
    searched = design is None
    if searched:
        log(f"{req.block}: step 1, requirement: band {req.f_lo / 1e9:g}-{req.f_hi / 1e9:g} GHz, gain >= {req.gain_db:g} dB, "
            f"NF <= {req.nf_typ_db:g} / {req.nf_all_db:g} dB, I <= {req.i_max_a * 1e3:g} mA at {req.vcc:g} V, "
            f"area <= {req.area_mm2:g} mm2" + (f", P1dB >= {req.p1db_dbm:g} dBm" if req.p1db_dbm is not None else ""))
        design = design_search(spec, req, log, budget)
        design["spec_digest"] = digest
        stage("design search", t)
    header = (f"# Design record of {req.block} (generated by `ixla lna --spec spec/{req.block}.yaml`; do not edit).\n"
              f"# The chosen design (params, match) first, then the generator's record of each step's choice;\n"
              f"# the note docs/{req.block}_design.md sets it beside the measured figures.\n")
    if searched:
        write_yaml_atomic(rec_path, design, header)
    chip = Chip(req.block, spec, design, rec_path)
    refit = "match_refit" not in design.get("record", {})
    res = _signoff(chip, form, refit, log, stage, datasheet)
    if refit:
        write_yaml_atomic(rec_path, chip.design, header)
    res["stages"] = [asdict(s) for s in stages]
    # what these results answer to: the table, the record as signed off, the generator's rules
    res.update(spec_digest=digest, record_sha1=hashlib.sha1(rec_path.read_bytes()).hexdigest(),
               generator_version=VERSION, searched=searched)
    res["seconds"] = round(time.monotonic() - t_all, 1)
    res["cpus"] = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    out = BUILD / "results" / f"{req.block}_gen.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1, default=str))
    from ixla.blocks.lna import design_note
    note = design_note.write(chip, res, docs / f"{req.block}_design.md")
    log(f"{req.block}: design note {note}; {res['seconds']:.0f} s in all on {res['cpus']} CPU(s)")
    return res


def _signoff(chip, form, refit, log, stage, datasheet) -> dict:
    """Steps 6-: layout, DRC, LVS, extraction, reduction, (refit), benches on both netlists,
    IREF sweep, the table, the datasheet."""
    from concurrent.futures import ThreadPoolExecutor
    from ixla.blocks.lna import benches as lb, iref as lref, layout as lay, signoff as so, views as lv
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    from ixla.check import table
    b = chip.block
    t = time.monotonic()
    drc, lvs, cell = _layout(chip, log)
    cdir = chip.cell_dir
    stage("layout, DRC, LVS", t)
    # with the match settled (a reused record) the schematic benches need nothing from the
    # extraction: they run beside it (the extractor takes one core)
    pool = ThreadPoolExecutor(max_workers=2)
    fs = None if refit else pool.submit(lb.characterize, None, None, "sch", form, chip=chip)
    t = time.monotonic()
    so.step(chip, "pex", quiet=True)
    so.step(chip, "reduce", quiet=True)
    red = cdir / f"{chip.cell}.pex_red.spice"
    stage("extraction + reduction" + ("" if refit else " (schematic benches beside it)"), t)
    fit = None
    if refit:
        t = time.monotonic()
        m, fit, delta = refit_match(chip, red, log)
        chip.design["match"] = m
        chip.design.setdefault("record", {})["match_refit"] = fit
        stage("match refit (schematic + extracted)", t)
        if fit["level"] > 1:
            t = time.monotonic()
            req = requirement(chip.spec)
            log(f"{b}: step 6b, the extracted cell leaves less than the margins: post-layout search")
            c = post_layout_search(chip, req, dict(chip.design["params"]), m, delta, log)
            stage("post-layout search", t)
            if c is not None and c.p == chip.design["params"] and not c.violations:
                # the cell as laid out, with the ladder its own fit found (on the schematic and
                # the extracted two-port itself: the shift is exact at the same values)
                chip.design["match"] = c.match
                chip.design["record"]["post_layout_search"] = _short(
                    {"chosen": "as laid out, match refitted", "nf_typ_db": c.nf_typ_db,
                     "figures": {k: v for k, v in c.figures.items() if k != "vce"}})
                log(f"{b}: kept as laid out with the search's ladder: {c.line()}")
            elif c is not None and c.p != chip.design["params"] and not c.violations:
                chip.design["params"] = {k: _short(v) for k, v in c.p.items()}
                chip.design["match"] = c.match
                chip.design["record"]["post_layout_search"] = _short(
                    {"chosen": {k: c.p[k] for k in ("rf", "rc", "cout")}, "nf_typ_db": c.nf_typ_db,
                     "figures": {k: v for k, v in c.figures.items() if k != "vce"}})
                log(f"{b}: laid out again with {c.line()}")
                t = time.monotonic()
                drc, lvs, cell = _layout(chip, log)
                stage("layout, DRC, LVS (again)", t)
                t = time.monotonic()
                so.step(chip, "pex", quiet=True)
                so.step(chip, "reduce", quiet=True)
                stage("extraction + reduction (again)", t)
                t = time.monotonic()
                m, fit, delta = refit_match(chip, red, log)
                chip.design["match"] = m
                chip.design["record"]["match_refit"] = fit
                stage("match refit (again)", t)
    t = time.monotonic()
    with pool:
        if fs is None:
            fs = pool.submit(lb.characterize, None, None, "sch", form, chip=chip)
        fp = pool.submit(lb.characterize, red, chip.cell, "pex", form, chip=chip)
        sch, pex = fs.result(), fp.result()
    for line in lb.summary(sch):
        log(f"{b}: sch {line}")
    for line in lb.summary(pex):
        log(f"{b}: pex {line}")
    stage("benches, schematic + extracted, every corner, Monte Carlo", t)
    t = time.monotonic()
    ir = lref.sweep(chip=chip)
    (BUILD / "results" / f"{b}_iref_sch.json").write_text(json.dumps(ir, indent=1))
    so.step(chip, "compare", quiet=True)
    lv.write_sym(chip=chip)
    lv.write_lef(chip=chip)
    stage("IREF sweep, pre/post report, symbol, LEF", t)
    rows = table.evaluate(chip.spec, table.load_results(chip.spec, BUILD / "results"))
    fails = [r for r in rows if not r["pass"]]
    for r in fails:
        log(f"{b}: NOT MET {r['row']} {r['view']} {r['corner']}: {r['value']} vs limit {r['limit']} {r['unit']}")
    log(f"{b}: {len(rows) - len(fails)} of {len(rows)} checks pass")
    ds = None
    if datasheet:
        t = time.monotonic()
        ds = _datasheet(chip, rows, log)
        stage("datasheet", t)
    return {"block": b, "cell": chip.cell, "form": form, "checks": len(rows), "failing": fails,
            "drc_errors": drc.errors, "lvs_match": lvs.passed, "datasheet": str(ds) if ds else None}


def _layout(chip, log=say):
    """The whole cell drawn from the chip's design, its netlists, the kit's DRC and LVS (in
    parallel), build/results/<block>_layout.json."""
    from concurrent.futures import ThreadPoolExecutor
    from ixla.blocks.lna import benches as lb, layout as lay, netlist as nl, signoff as so
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    n, ic, kw = lay.design_kw(chip=chip)
    cell = lay.lna_layout(n, ic, **kw)
    cdir = chip.cell_dir
    cdir.mkdir(parents=True, exist_ok=True)
    gds, lcdl = cdir / f"{chip.cell}.gds", cdir / f"{chip.cell}_layout.cdl"
    cell.write(str(gds))
    lcdl.write_text(lay.layout_cdl(n, ic, **kw))
    lb.write_cell(chip=chip)
    with ThreadPoolExecutor(max_workers=2) as ex:
        fd = ex.submit(run_drc, gds, chip.cell, cdir / "drc")
        fv = ex.submit(run_lvs, gds, lcdl, chip.cell, cdir / "lvs", ports=nl.pins(chip.params))
        drc, lvs = fd.result(), fv.result()
    so.step(chip, "layout-json", quiet=True)
    log(f"{chip.block}: layout {chip.cell} {lay.area_um2(cell) * 1e-6:.4f} mm2; {drc.summary()}; {lvs.summary()}")
    return drc, lvs, cell


def _datasheet(chip, rows, log):
    """The chip's datasheet (ixla.check.datasheet), when its spec is the one under spec/ and
    every failing figure stands in spec/unmet.yaml; else the reason, one line."""
    from ixla import SPEC
    from ixla.check import datasheet, unmet
    from ixla.check.table import key
    if not (SPEC / f"{chip.block}.yaml").is_file() or \
            spec_digest(chip.spec) != spec_digest(__import__("ixla.check.spec", fromlist=["load"]).load(chip.block)):
        log(f"{chip.block}: datasheet not written: the table is not spec/{chip.block}.yaml")
        return None
    try:
        return datasheet.write(chip.block)
    except UsageError as e:
        log(f"{chip.block}: datasheet not written: {e}")
        return None
