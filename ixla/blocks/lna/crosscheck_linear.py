"""Second, independent measurements of the LNA's small-signal and DC datasheet figures (issue 21).

Every figure below is measured again on the same netlist, at the same corner, by another
analysis or another reduction than the one the datasheet reads (ixla.blocks.lna.benches), and
set against it as a crosscheck.Pair with its tolerance:

  S21, S11, S12, S22 (worst in band)  primary: ngspice .sp between its 50 ohm ports, through the
      stated ideal input match (sp_lna).  Second: two plain .ac runs of benches/ac_lna_2port.cir
      with explicit 50 ohm terminations, as on a bench: drive port 1 from an open-circuit
      source Vs behind 50 ohm with port 2 terminated in 50 ohm, then the reverse; the waves from
      the node voltages, S11 = 2 V1/Vs - 1, S21 = 2 V2/Vs (and S22, S12 likewise); worst in band
      by this module's own reduction, at the same frequency points.
  mu (0.05-20 GHz)  primary: Edwards-Sinsky's closed form (benches.mu_k) on the .sp S matrix of
      the cell between 50 ohm ports behind an ideal DC block.  Second: the .ac S matrix of the
      same cell and DC block, and mu by its geometric definition: the distance from the centre
      of the load-plane Smith chart to the nearest load that makes |Gamma_in| = 1, found by
      mapping the unit circle of Gamma_in back to the load plane (ES's closed form is that
      distance; this evaluates it point by point, a dense sweep refined by golden section).
  NF (worst in band)  primary: .noise with a 50 ohm source at circuit temperature, referred to
      T0 = 290 K (benches.nf_from_noise).  Second: the NF vector of ngspice's .sp noise analysis
      of the primary's own sp_band run (the noise-correlation-matrix method of the two-port),
      which ngspice refers to the circuit temperature T: F(T0) = 1 + (F_sp - 1) T / T0.
  supply current (VCC + IREF), VCE of every npn13G2, supply node  primary: .op (op_lna,
      benches.reduce_op / op_figures).  Second: benches/tran_lna_bias.cir, a power-up transient
      from the all-zero state (VCC and IREF ramped from 0) run until every time constant has
      settled, no RF input; the means over the last part of the run of the VCC source current
      plus the current measured into the IREF pin, of the supply node, and of each npn13G2's
      collector minus emitter node voltage, the devices and their nodes read from the netlist's
      own device lines (not from ixla.blocks.lna.netlist.devices).
  kit resistors' current density and thermal rise  primary: the r3_cmc model's own operating
      point values (ibody, dt_et) of every kit resistor (ixla.signoff.res_rating).  Second: the
      transient's mean voltage V across each kit resistor, and a hand evaluation of the kit's
      resistor equations from the model file's parameters (resistors_mod.lib, cornerRES.lib):
          R(T) = rsh L/(W + xw) (1 + tc1 dT + tc2 dT^2) + 2 rz (1 + tc1rc dT + tc2rc dT^2)
      with dT the body's temperature above the model's tnom, the body = ambient + rise, the rise
      = dissipated power V^2/R times the model's thermal resistance 1/(gth0 + gthp P + gtha A +
      2 gthc) of the instance's geometry (iterated to a fixed point); current I = V/R, density
      I/w against the process spec's rating.  (r3_cmc's zero-bias depletion factor 1 - dfinf
      sqrt(dp) of its r0 cancels against its body current's 1 - dfinf sqrt(dp + V): left out,
      < 1e-5 here.)  Independent of the model's own current and thermal node: it takes the node
      voltages of another analysis and the kit's equations evaluated outside ngspice.
  VCC (chips' supply_v row)  primary: the .op solution of the supply node.  Second: the
      transient's mean of the supply node.

Each figure is compared at the typical corner and at the row's worst corner (the corner whose
primary figure is worst for the row's kind among the row's corners: crosscheck.worst_corner).
`run_second` runs the second benches (only the corners and benches needed), `pairs` builds the
Pairs, `primary_from_runs` re-reduces a primary run's stored outputs with the primary reducers
(for the planted-error tests: a reducer patched there must make the cross-check fail).
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.check.crosscheck import Pair, worst_corner
from ixla.signoff.res_rating import _value            # a SPICE number with its scale suffix

T0 = 290.0
RES_MODELS = ("rppd", "rhigh", "rsil")
HBT_MODELS = ("npn13g2",)
WIDE = (0.05e9, 20e9)                               # stability sweep (sp_lna wide)

# power-up transient: ramp, total length, grid step of the written tail and its start (time
# counts, not CPU seconds).  Time constants of the cell: the stated match's series C (17 pF)
# at IN through the base feed and Q1's input, the kit resistors' thermal nodes (r3_cmc
# ctha/gtha: up to ~100 ns), the HBTs' (~5 ns); the slowest mode of the whole bias loop, seen in
# a 6 us run of lna_n64 at fast_iref_hi (-40 C), decays with ~0.3 us: the tail from 3.5 us is
# > 11 of those after the ramp (e^-11 < 2e-5; the drift over the tail, checked by the tests,
# shows it).  Most of the run's cost is the settling, not the tail.
TRAN = dict(tramp=20e-9, tstop=4e-6, tstart=3.5e-6, tstep=50e-9)
DRIFT_MAX = 5e-4        # relative change of the supply current between the tail's halves: settled

# tolerances, measure: (kind, value, unit, why); each value is far below what a factor 2, a sign
# flip or a min taken for a max would move the figure (the test module's planted errors show it)
TOL = {
    "s21_min_db": ("abs", 0.01, "dB", "same linearised circuit at the same operating point and frequency points: .ac node "
                   "voltages vs .sp port waves differ only by the data files' print precision and the op's "
                   "convergence (measured < 1e-7 dB); a factor 2, a sign or another corner moves it by dBs"),
    "s11_max_db": ("abs", 0.01, "dB", "as S21: same linear circuit, .ac node voltages vs .sp ports (measured < 1e-7 dB)"),
    "s12_max_db": ("abs", 0.01, "dB", "as S21: same linear circuit, .ac node voltages vs .sp ports (measured < 1e-7 dB)"),
    "s22_max_db": ("abs", 0.01, "dB", "as S21: same linear circuit, .ac node voltages vs .sp ports (measured < 1e-7 dB)"),
    "mu_min": ("abs", 0.002, "", "same S at the same points; the geometric minimum (4096-point sweep of the unit "
               "circle refined by golden section) equals the closed form to < 1e-6 (measured < 1e-6)"),
    "nf_max_db": ("abs", 0.005, "dB", ".noise (device noise summed at the output, referred to the source) vs .sp's two-port "
                  "noise-correlation method referred to T0, same band points (measured < 1e-4 dB); 0.005 dB stays "
                  "under the NF's spread over the band (>= 0.02 dB on every chip), so a min taken for the max fails"),
    "supply_current_a": ("rel", 0.005, "", "power-up transient settled (drift over the tail < 5e-4) vs the .op "
                         "solution of the same DC equations (measured < 2e-4)"),
    "vce_max_v": ("abs", 0.005, "V", "transient's mean net voltages vs the .op's, same DC equations (measured < 5e-5 V); "
                  "5 mV covers the tran's reltol 1e-3 on a ~1 V node"),
    "vcc_v": ("abs", 0.001, "V", "the ideal supply's node in the transient's settled tail vs in the .op"),
    "res_j_ratio_max": ("rel", 0.005, "", "hand evaluation of the kit's r3_cmc body + head resistance at the body "
                        "temperature on the transient's node voltages, leaving out the model's bias-dependent "
                        "depletion and velocity saturation (dp = 1000 V, ecrit = 1000 V/um: < 1e-5) (measured < 3e-4)"),
    "res_dt_max_k": ("rel", 0.005, "", "P = V^2/R of the hand resistance times the kit's thermal resistance of the "
                     "instance (measured < 3e-4)"),
}

# which second bench measures which figure
BENCH_OF = {"s21_min_db": "ac_band", "s11_max_db": "ac_band", "s12_max_db": "ac_band", "s22_max_db": "ac_band",
            "mu_min": "ac_wide", "nf_max_db": "sp_nf", "supply_current_a": "tran", "vce_max_v": "tran",
            "vcc_v": "tran", "res_j_ratio_max": "tran", "res_dt_max_k": "tran"}
MEASURES = tuple(BENCH_OF)


# ------------------------------------------------------------------------- netlist reading

def cell_devices(netlist_text: str, cell: str) -> tuple[list[str], list[dict]]:
    """(pins, devices) of subckt `cell` in a SPICE netlist: every X instance line (continuation
    lines joined) as {name, model (lower case), nodes, params}; this module's own reading of the
    netlist that is simulated (the schematic or an extracted one)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    pins, out, inside = None, [], False
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            if w[1].lower() == cell.lower():
                inside, pins = True, [t for t in w[2:] if "=" not in t and t.upper() != "PARAMS:"]
            continue
        if inside and k.startswith(".ends"):
            break
        if inside and k.startswith("x"):
            toks = [t for t in w[1:] if "=" not in t]
            prm = {a.lower(): b for a, b in (t.split("=", 1) for t in w[1:] if "=" in t)}
            out.append({"name": w[0], "model": toks[-1].lower(), "nodes": toks[:-1], "params": prm})
    if pins is None:
        raise ValueError(f"netlist has no subckt {cell}")
    return pins, out


def net_of(node: str) -> str:
    """The net a node belongs to: an extracted netlist names a device pin's node <net>.P<k>.<layer>
    (kpex, nets named from the LVS cross reference) and keeps the net's own node <net>; a
    schematic node is its net."""
    return re.sub(r"\.P\d+\.\w+$", "", node)


def pin_nets(pins: list[str], dsg: dict) -> dict:
    """{PIN: the bench node the cell's pin sits on} for the pins of a netlist's .subckt line:
    its die node behind the design's package model, else its bench net (0 for a ground pin)."""
    from ixla.blocks.lna import package
    return {p.upper(): package.die_net(p.upper(), dsg.get("package")) for p in pins}


def _vec(node: str, pins: dict) -> str | None:
    """The ngspice vector of a cell node in the benches (instance Xdut): a pin's bench node
    (`pins`, pin_nets), an internal node xdut.<node>; None for ground."""
    net = pins.get(node.upper())
    if net is not None:
        return None if net == "0" else f"v({net})"
    return f"v(xdut.{node.lower()})"


# ------------------------------------------------------------------------- S-parameters, mu

def s_from_ac(fwd: dict, rev: dict) -> dict:
    """S matrix from the two .ac runs of ac_lna_2port.cir (Vs = 1 V open-circuit, Z0 = 50 ohm
    both ports): the incident wave at a port driven by Vs behind Z0 is Vs/2, so S11 = 2 V1/Vs - 1,
    S21 = 2 V2/Vs (forward) and S22 = 2 V2/Vs - 1, S12 = 2 V1/Vs (reverse)."""
    if not np.allclose(fwd["frequency"], rev["frequency"], rtol=1e-12, atol=0):
        raise ValueError("forward and reverse .ac runs swept different frequencies")
    return {"f": np.real(fwd["frequency"]),
            "s11": 2 * fwd["v(p1)"] - 1, "s21": 2 * fwd["v(out)"],
            "s12": 2 * rev["v(p1)"], "s22": 2 * rev["v(out)"] - 1}


def _db(x):
    return 20 * np.log10(np.abs(x))


def _band(f, lo, hi):
    return (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))


def band_figures(s: dict, band) -> dict:
    """Worst in band of each S-parameter row: the lowest |S21|, the highest |S11|, |S12|, |S22| (dB)."""
    b = _band(s["f"], *band)
    if not b.any():
        raise ValueError("no frequency point in the band")
    return {"s21_min_db": float(np.min(_db(s["s21"][b]))), "s11_max_db": float(np.max(_db(s["s11"][b]))),
            "s12_max_db": float(np.max(_db(s["s12"][b]))), "s22_max_db": float(np.max(_db(s["s22"][b])))}


def mu_geometric(s11: complex, s12: complex, s21: complex, s22: complex, n: int = 4096) -> float:
    """Edwards-Sinsky mu (load plane) by its definition: with the source plane's centre stable
    (|S11| < 1), the distance from the load chart's centre to the nearest load on the boundary
    |Gamma_in(Gamma_L)| = 1.  Gamma_in = S11 + S12 S21 G/(1 - S22 G) inverts to
    G = (g - S11)/(S12 S21 + S22 (g - S11)); the boundary is the image of |g| = 1, swept in n
    points and the minimum refined by golden section (60 steps) around the best."""
    if abs(s11) >= 1:
        return -math.inf                 # the source-plane centre itself is unstable

    def r(th):
        g = np.exp(1j * th)
        den = s12 * s21 + s22 * (g - s11)
        return np.abs((g - s11) / den) if np.ndim(th) else abs((g - s11) / den)
    th = np.linspace(0, 2 * math.pi, n, endpoint=False)
    v = r(th)
    k = int(np.argmin(v))
    a, b = th[k] - 2 * math.pi / n, th[k] + 2 * math.pi / n
    gr = (math.sqrt(5) - 1) / 2
    c, d = b - gr * (b - a), a + gr * (b - a)
    for _ in range(60):
        if r(c) < r(d):
            b, d = d, c
            c = b - gr * (b - a)
        else:
            a, c = c, d
            d = a + gr * (b - a)
    return float(min(v[k], r((a + b) / 2)))


def mu_min(s: dict, span=WIDE) -> float:
    """The lowest geometric mu over the stability sweep's points."""
    sel = _band(s["f"], *span)
    return float(min(mu_geometric(a, b, c, d) for a, b, c, d in
                     zip(s["s11"][sel], s["s12"][sel], s["s21"][sel], s["s22"][sel])))


# ------------------------------------------------------------------------- noise figure

def nf_sp_t0(nf_sp_db: np.ndarray, temp_c: float) -> np.ndarray:
    """ngspice's .sp noise figure (its source at the circuit temperature T) referred to T0 = 290 K
    like the rows: the added noise is the same, the reference kT Rs changes, F(T0) - 1 = (F(T) - 1) T/T0."""
    t = temp_c + 273.15
    f = 10 ** (np.real(nf_sp_db) / 10)
    return 10 * np.log10(1 + (f - 1) * t / T0)


def nf_second(sp_dat: dict, band, temp_c: float) -> float:
    """NF worst in band from the NF vector of an sp_lna run (the primary's sp_band run)."""
    f = np.real(sp_dat["frequency"])
    b = _band(f, *band)
    return float(np.max(nf_sp_t0(sp_dat["NF"][b], temp_c)))


# ------------------------------------------------------------------------- kit resistors

@lru_cache(maxsize=None)
def _res_lib() -> str:
    from ixla.kit import ngspice_dir
    return (ngspice_dir() / "models" / "resistors_mod.lib").read_text()


@lru_cache(maxsize=None)
def res_model(model: str) -> dict:
    """The kit's parameters of poly resistor `model` (resistors_mod.lib): the subckt's width
    offset and head resistance, the r3_cmc card's sheet-resistance parameter name, width offset,
    temperature coefficients and thermal conductances (absent: the r3_cmc default)."""
    text = _res_lib()
    m = re.search(rf"^\.subckt {model}\s.*?^\.ends {model}\b", text, re.M | re.S | re.I)
    if m is None:
        raise ValueError(f"resistors_mod.lib has no subckt {model}")
    body = m.group(0)

    def num(key, default=0.0):
        mm = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)", body, re.M | re.I)
        return float(mm.group(1)) if mm else default
    dw = re.search(r"^\+\s*weff\s*=\s*w\s*([-+][0-9.eE+-]+)", body, re.M | re.I)
    card = body[body.lower().index(".model"):]

    def cnum(key, default=0.0):
        mm = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)", card, re.M | re.I)
        return float(mm.group(1)) if mm else default
    rsh = re.search(r"^\+\s*rsh\s*=\s*(\w+)", card, re.M | re.I).group(1)
    return {"dw": float(dw.group(1)) if dw else 0.0, "rzspec": num("rzspec"), "rsh_param": rsh,
            "xw_um": cnum("xw"), "tnom": cnum("tnom", 27.0),
            "tc1": cnum("tc1"), "tc2": cnum("tc2"), "tc1rc": cnum("tc1rc"), "tc2rc": cnum("tc2rc"),
            "gth0": cnum("gth0", 1e6), "gtha": cnum("gtha"), "gthp": cnum("gthp"), "gthc": cnum("gthc")}


@lru_cache(maxsize=None)
def sheet_resistance(res_corner: str, param: str) -> float:
    """`param` (e.g. rsh_rppd) of the kit's cornerRES.lib section `res_corner` (ohm/sq)."""
    from ixla.kit import ngspice_dir
    text = (ngspice_dir() / "models" / "cornerRES.lib").read_text()
    m = re.search(rf"^\.LIB {res_corner}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if m is None:
        raise ValueError(f"cornerRES.lib has no section {res_corner}")
    v = re.search(rf"\.param\s+{param}\s*=\s*([-+0-9.eE]+)", m.group(1), re.I)
    if v is None:
        raise ValueError(f"cornerRES.lib {res_corner}: no {param}")
    return float(v.group(1))


def resistor_op(v: float, dev: dict, res_corner: str, temp_c: float) -> dict:
    """Current, density and thermal rise of one kit resistor instance with `v` volts across it,
    by the kit's equations evaluated here (module docstring): R at the body temperature, the
    rise = V^2/R / gth (sw_et=1; 0 otherwise), iterated to a fixed point."""
    p = res_model(dev["model"])
    w = _value(dev["params"]["w"])
    l = _value(dev["params"]["l"])
    m = _value(dev["params"].get("m", "1"))
    et = int(_value(dev["params"].get("sw_et", "0")))
    if _value(dev["params"].get("b", "0")) != 0:          # the subckt's leff adds the bends' squares
        raise ValueError(f"{dev.get('name', dev['model'])}: a bent resistor (b > 0) is not in this hand model")
    wi, li = (w + p["dw"]) * 1e6, l * 1e6             # the instance's W, L as the subckt passes them (um)
    rsh = sheet_resistance(res_corner, p["rsh_param"])
    r_body0 = rsh * li / (wi + p["xw_um"])
    r_head0 = 2 * p["rzspec"] / w
    gth = p["gth0"] + p["gthp"] * (2 * li + 2 * wi) + p["gtha"] * li * wi + 2 * p["gthc"]
    rise = 0.0
    for _ in range(50):
        dt = temp_c + rise - p["tnom"]
        r = r_body0 * (1 + dt * (p["tc1"] + dt * p["tc2"])) + r_head0 * (1 + dt * (p["tc1rc"] + dt * p["tc2rc"]))
        new = (v * v / r) / gth if et else 0.0
        if abs(new - rise) < 1e-9:
            break
        rise = new
    i = abs(v) / r                                     # per unit (m units in parallel share V)
    from ixla.signoff.res_rating import RATING_MA_PER_UM
    rating = RATING_MA_PER_UM[dev["model"]]
    return {"r_ohm": r / m, "i_a": i, "j_ratio": i * 1e3 / (w * 1e6) / rating, "dt_k": rise}


# ------------------------------------------------------------------------- the transient

def tran_vectors(pins: dict, devs: list[dict]) -> list[str]:
    """The vectors tran_lna_bias.cir writes: the two supply currents, the supply node, the nets
    and the pins of every npn13G2's collector and emitter, and every kit resistor's terminals
    (ground left out)."""
    nodes = []
    for d in devs:
        if d["model"] in HBT_MODELS:
            c, e = d["nodes"][0], d["nodes"][2]
            nodes += [c, e, net_of(c), net_of(e)]
        elif d["model"] in RES_MODELS:
            nodes += d["nodes"][:2]
    vecs = [v for v in dict.fromkeys(_vec(n, pins) for n in nodes) if v is not None]
    vcc = _vec("VCC", pins)
    return ["i(vcc)", "i(vmi)"] + [vcc] + [v for v in vecs if v != vcc]


def bias_figures(d: dict, pins: dict, devs: list[dict], res_corner: str, temp_c: float) -> dict:
    """Figures of a settled tran_lna_bias.cir run: the means over its written tail of the supply
    current (-I(VCC) + the current into IREF), of the cell's VCC pin, of each npn13G2's VCE and each kit
    resistor's voltage (the resistors through `resistor_op`); the drift (second half's mean
    minus the first half's, relative) shows the tail is settled.  VCE as the row takes it:
    between the nets of the device's collector and emitter (in an extracted netlist the nets'
    own nodes, `net_of`); the same at the device's own pins, inside the interconnect's IR
    drop, as vce_max_pin_v."""
    n = len(d["time"])
    if n < 8:
        raise ValueError(f"transient tail has {n} points")

    def mean(x):
        return float(np.mean(x))

    def node(nm):
        v = _vec(nm, pins)
        return np.zeros(n) if v is None else d[v]
    icc = -d["i(vcc)"] + d["i(vmi)"]
    h = n // 2
    out = {"supply_current_a": mean(icc), "vcc_v": mean(d[_vec("VCC", pins)]),
           "drift_supply_current": abs(mean(icc[h:]) - mean(icc[:h])) / abs(mean(icc))}
    vce, pin = {}, {}
    for dv in devs:
        if dv["model"] in HBT_MODELS:
            c, e = dv["nodes"][0], dv["nodes"][2]
            vce[dv["name"]] = mean(node(net_of(c)) - node(net_of(e)))
            pin[dv["name"]] = mean(node(c) - node(e))
    if not vce:
        raise ValueError("the netlist has no npn13G2")
    worst = max(vce, key=vce.get)
    out.update(vce_max_v=vce[worst], vce_max_device=worst, vce_max_pin_v=max(pin.values()))
    per = {}
    for dv in devs:
        if dv["model"] in RES_MODELS:
            v = mean(node(dv["nodes"][0]) - node(dv["nodes"][1]))
            per[dv["name"].upper()] = resistor_op(v, dv, res_corner, temp_c)
    if per:
        jw = max(per, key=lambda k: per[k]["j_ratio"])
        tw = max(per, key=lambda k: per[k]["dt_k"])
        out.update(res_j_ratio_max=per[jw]["j_ratio"], res_j_max_device=jw, res_dt_max_k=per[tw]["dt_k"],
                   res_dt_max_device=tw, resistors=per)
    return out


# ------------------------------------------------------------------------- runs

def _chip(chip):
    from ixla.blocks.lna import benches as lb
    return lb._chip(chip)


def rows_of(spec_: dict) -> list[dict]:
    """The spec's rows this module cross-checks (their measure has a second method here)."""
    return [r for r in spec_["rows"] if r["measure"] in MEASURES]


def corners_needed(spec_: dict, primary: dict) -> dict[str, list[str]]:
    """{second bench: [corners]}: typ and each cross-checked row's worst corner (from the primary
    figures), per bench measuring the row."""
    from ixla.check import spec as spec_mod
    need: dict[str, list[str]] = {}
    for r in rows_of(spec_):
        cs = [c for c in spec_mod.row_corners(spec_, r) if c in primary]
        if not cs:
            continue
        lst = need.setdefault(BENCH_OF[r["measure"]], [])
        for c in ("typ", worst_corner(primary, r["measure"], r["kind"], cs)):
            if c in cs and c not in lst:
                lst.append(c)
    return need


def run_second(netlist: Path, cell: str, primary: dict, chip=None, form: str = "short",
               view: str = "sch", primary_tag: str | None = None, tag: str | None = None) -> dict:
    """Run the second benches on `netlist` (subckt `cell`, pins IN OUT VCC GND IREF) at the
    corners `corners_needed` names and return {corner: second figures}.  `primary_tag` names the
    primary's run folders (benches.characterize: <tag>_<corner>_sp_band ...) whose sp_band run's
    NF vector this module re-reduces (default the characterize default for `view` and `form`)."""
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams
    from ixla.sim.ngspice import read_wrdata, run_many
    chip = _chip(chip)
    sp_, dsg = chip.spec, chip.design
    params = LnaParams(**dsg["params"])
    netlist = Path(netlist)
    if params.res_self_heating:
        netlist = lb.self_heating_netlist(netlist)       # as characterize simulates it
    fm = lb.FORMS[form]
    band = [float(x) for x in sp_["band_hz"]]
    pre = "lna" if chip.block == "lna" else chip.block
    primary_tag = primary_tag or f"{pre}_{view}_{form}"
    tag = tag or f"{pre}_{view}_{form}_xlin"
    pins, devs = cell_devices(netlist.read_text(), cell)
    pins = pin_nets(pins, dsg)
    need = corners_needed(sp_, primary)
    calls, index = [], []
    for what, cns in need.items():
        for cn in cns:
            c = sp_["corners"][cn]
            base = dict(netlist=netlist.resolve(), cell=cell, corner=lb.corner_block(c), temp=c["temp"],
                        vcc=lb._vcc(dsg, c), iref=lb._iref(params, c), **lb.dut(params, cell, dsg))
            if what == "ac_band":
                calls.append(("ac_lna_2port.cir", f"{tag}_{cn}_ac_band",
                              dict(base, match=lb.match_netlist(dsg["match"]), sweep="lin",
                                   npts=fm["band_npts"], fstart=band[0], fstop=band[1])))
            elif what == "ac_wide":
                calls.append(("ac_lna_2port.cir", f"{tag}_{cn}_ac_wide",
                              dict(base, match=lb.DC_BLOCK, sweep="dec", npts=fm["sp_npts"],
                                   fstart=WIDE[0], fstop=WIDE[1])))
            elif what == "tran":
                calls.append(("tran_lna_bias.cir", f"{tag}_{cn}_tran",
                              dict(base, match=lb.match_netlist(dsg["match"]), vectors=" ".join(tran_vectors(pins, devs)),
                                   **{k: f"{v:.6g}" for k, v in TRAN.items()})))
            else:                                       # sp_nf: the primary's own sp_band output
                calls.append(None)
            index.append((what, cn))
    sims = run_many([c for c in calls if c is not None])
    it = iter(sims)
    out: dict = {}
    for (what, cn), call in zip(index, calls):
        c = sp_["corners"][cn]
        r = out.setdefault(cn, {})
        if what == "ac_band":
            sim = next(it)
            r.update(band_figures(s_from_ac(sim.data("fwd"), sim.data("rev")), band))
        elif what == "ac_wide":
            sim = next(it)
            r["mu_min"] = mu_min(s_from_ac(sim.data("fwd"), sim.data("rev")))
        elif what == "tran":
            sim = next(it)
            r.update(bias_figures(sim.data("tran"), pins, devs, c["res"], c["temp"]))
        else:
            p = BUILD / "sim" / f"{primary_tag}_{cn}_sp_band" / "sp.dat"
            r["nf_max_db"] = nf_second(read_wrdata(p), band, c["temp"])
    return out


def primary_from_runs(primary_tag: str, corner: str, chip=None, netlist: Path | None = None) -> dict:
    """The primary figures of one corner re-reduced, with the primary reducers of
    ixla.blocks.lna.benches (reduce_sp, nf_from_noise, op_figures), from the outputs its
    characterize run stored in build/sim/<primary_tag>_<corner>_<bench>/: what the datasheet
    reads, reproduced at test time (a patched reducer shows up here)."""
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams
    from ixla.sim.ngspice import Sim, read_wrdata
    chip = _chip(chip)
    sp_, dsg = chip.spec, chip.design
    params = LnaParams(**dsg["params"])
    band = [float(x) for x in sp_["band_hz"]]
    c = sp_["corners"][corner]
    d = BUILD / "sim" / f"{primary_tag}_{corner}"
    red = lb.reduce_sp(read_wrdata(Path(f"{d}_sp_band") / "sp.dat"), band)
    out = {k: red[k] for k in ("s21_min_db", "s11_max_db", "s22_max_db", "s12_max_db")}
    out["mu_min"] = lb.reduce_sp(read_wrdata(Path(f"{d}_sp_wide") / "sp.dat"), WIDE)["mu_min"]
    out["nf_max_db"] = float(lb.nf_from_noise(read_wrdata(Path(f"{d}_noise") / "noise.dat"), c["temp"]).max())
    if netlist is not None and params.res_self_heating:
        netlist = lb.self_heating_netlist(netlist)
    op = Sim(Path(f"{d}_op") / "op_lna.cir", "")
    out.update(lb.op_figures(op, params, lb._iref(params, c), netlist, dsg))
    return out


def pairs(primary: dict, second: dict, spec_: dict, view: str = "sch") -> list[Pair]:
    """One Pair per cross-checked row's figure at typ and at the row's worst corner among the
    primary's corners (crosscheck.worst_corner with the row's kind); a corner the second run
    did not measure gives a Pair that disagrees (second NaN), never a skip."""
    from ixla.check import spec as spec_mod
    out, seen = [], set()
    for r in rows_of(spec_):
        meas = r["measure"]
        cs = [c for c in spec_mod.row_corners(spec_, r) if c in primary]
        if not cs:
            continue
        worst = worst_corner(primary, meas, r["kind"], cs)
        for cn in dict.fromkeys(c for c in ("typ", worst) if c in cs):
            if (meas, cn) in seen:
                continue
            seen.add((meas, cn))
            kind, tol, unit, why = TOL[meas]
            s = second.get(cn, {}).get(meas, math.nan)
            out.append(Pair(meas, cn, float(primary[cn][meas]), float(s), tol, kind, unit, why, view,
                            extra={"row": r["id"], "at": ("typ" if cn == "typ" else "") + (" worst" if cn == worst else ""),
                                   "method": BENCH_OF[meas], "measured": meas in second.get(cn, {})}))
    return out


def iref_second(points, netlist: Path | None = None, cell: str | None = None, chip=None,
                tag: str = "lna_sch_iref_xlin") -> dict:
    """The datasheet's table of supply current against IREF (ixla.blocks.lna.iref.sweep, .op) a
    second way: the power-up transient of tran_lna_bias.cir at each (corner, IREF) of `points`,
    the supply current (VCC + the current into the IREF pin) as the settled tail's mean
    (bias_figures).  Returns {(corner, iref): supply current (A)}."""
    from dataclasses import asdict

    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams, cell_name, write
    from ixla.sim.ngspice import run_many
    chip = _chip(chip)
    sp_, dsg = chip.spec, chip.design
    params = LnaParams(**dsg["params"])
    if netlist is None:
        netlist = write(params.n, params.ic, block=chip.block,
                        **{k: v for k, v in asdict(params).items() if k not in ("n", "ic")})
    cell = cell or cell_name(params.n, chip.block)
    netlist = Path(netlist)
    if params.res_self_heating:
        netlist = lb.self_heating_netlist(netlist)
    pins, devs = cell_devices(netlist.read_text(), cell)
    pins = pin_nets(pins, dsg)
    calls = []
    for cn, iref in points:
        c = sp_["corners"][cn]
        calls.append(("tran_lna_bias.cir", f"{tag}_{cn}_{iref * 1e6:.4g}u",
                      dict(netlist=netlist.resolve(), cell=cell, corner=lb.corner_block(c), temp=c["temp"],
                           vcc=lb._vcc(dsg, c), iref=iref, match=lb.match_netlist(dsg["match"]), **lb.dut(params, cell, dsg),
                           vectors=" ".join(tran_vectors(pins, devs)), **{k: f"{v:.6g}" for k, v in TRAN.items()})))
    out = {}
    for (cn, iref), sim in zip(points, run_many(calls)):
        c = sp_["corners"][cn]
        f = bias_figures(sim.data("tran"), pins, devs, c["res"], c["temp"])
        if f["drift_supply_current"] > DRIFT_MAX:
            raise RuntimeError(f"tran_lna_bias {cn} IREF {iref:.4g} A: not settled (drift {f['drift_supply_current']:.2g})")
        out[(cn, iref)] = f["supply_current_a"]
    return out
