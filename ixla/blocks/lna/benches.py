"""Run the LNA benches (benches/*_lna*.cir) over corners and reduce them to the figures of
spec/lna.yaml (or of a chip's spec/<chip>.yaml: `chip=`, an ixla.blocks.lna.chip.Chip), worst
over the band per corner.  One set of benches serves the schematic and the extracted netlist:
`characterize(netlist, cell, view)` takes any netlist holding subckt `cell` with pins IN OUT VCC
GND IREF.

Short form (CI): fewer frequency points, fewer amplitudes, ~20 Monte Carlo runs.
Long form: dense grids, 200 Monte Carlo runs.
"""
from __future__ import annotations

import json
import math
import sys
import re
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ixla import BUILD, SPEC
from ixla.blocks.lna.chip import DESIGN, MC_HZ, P1DB_HZ
from ixla.blocks.lna.netlist import LnaParams, cell_name, devices, write
from ixla.blocks.lna.netlist import pins as nl_pins
from ixla.sim.ngspice import SimError, op_value, read_op, read_print, read_scalar, run_many, write_atomic

K, T0 = 1.380649e-23, 290.0

FORMS = {
    "short": dict(sp_npts=20, band_npts=11, noise_npts=11, amps_dbm=(-45, -33, -30, -27, -24, -21, -18),
                  mc_runs=20, tstop=6e-9, tstep=4e-12, nper=6,
                  ip3_dbm=(-40, -35), ip3_settle=3e-9, ip3_windows=1),
    "long": dict(sp_npts=40, band_npts=51, noise_npts=51,
                 amps_dbm=tuple(range(-45, -29, 5)) + tuple(range(-30, -13, 1)),
                 mc_runs=200, tstop=12e-9, tstep=2e-12, nper=12,
                 ip3_dbm=(-45, -40, -35), ip3_settle=6e-9, ip3_windows=2),
}
IP3_SPACING_HZ = 100e6      # two tones at fin -/+ spacing/2 (1.95 and 2.05 GHz for the 2 GHz row)


def _design_schema():
    from ixla.blocks.array.layout import MAX_N
    from ixla.schema import Bool, Int, ListOf, Map, Num, Str, Word
    ohm, farad, metre = Num(1.0, 1e6, "ohm"), Num(1e-15, 1e-9, "F"), Num(0.1e-6, 100e-6, "m")
    params = {"n": Int(1, MAX_N), "ic": Num(10e-6, 40e-3, "A"), "nc": Int(1, MAX_N)}
    optional = {"rc": ohm, "wrc": metre, "rf": ohm, "cf": farad, "cout": farad, "rout": ohm, "rb": ohm,
                "rd1": ohm, "rd2": ohm, "cd": farad, "cb": farad, "rm2": ohm, "wm": metre, "lm": metre,
                "ngm": Int(1, 64), "wrh": metre, "rbref": Num(0, 1e7, "ohm"), "iref_a": Num(0, 1e-2, "A"),
                "res_self_heating": Bool(), "split_gnd": Bool(), "esd": Bool(), "cdec": Num(0, 1e-9, "F"),
                "rdec": Num(0, 1e4, "ohm"), "rcasb": Num(0, 1e4, "ohm"), "rsn": Num(0, 1e4, "ohm"),
                "csn": Num(0, 1e-9, "F")}
    element = Map({"kind": Word("series_l", "series_c", "shunt_l", "shunt_c"), "value": Num(1e-15, 1e-6)})
    hz = Num(1e6, 1e11, "Hz")
    # a generated chip's design record (ixla.blocks.lna.generator) adds the bench frequencies
    # and the generator's record of each choice
    extra = {"block": Str(), "p1db_hz": hz, "mc_hz": ListOf(hz, 2), "spec_digest": Str(), "record": _Record(),
             "package": _package_schema()}
    return Map({"vcc": Num(1.0, 3.3, "V"), "mc_seed": Int(0, 2 ** 31 - 1),
                "params": Map(params, optional), "match": ListOf(element, 1)}, extra)


def _package_schema():
    """The stated package model of a design (ixla.blocks.lna.package): gold wire diameter, pitch
    of a pin's wires, bond-pad side, and per pin its number of wires and their length."""
    from ixla.schema import Int, Map, Num
    pin = Map({"wires": Int(1, 16), "length_mm": Num(0.1, 5.0, "mm")})
    pins = Map({}, {p: pin for p in ("IN", "OUT", "VCC", "GND", "GNDRF", "GNDB", "IREF")})
    return Map({"wire_diameter_um": Num(10, 100, "um"), "pitch_um": Num(20, 500, "um"),
                "pad_side_um": Num(30, 150, "um"), "pins": pins})


class _Record:
    """The generator's record of its choices: a mapping, kept as written (documentation)."""

    def check(self, v, where):
        from ixla.schema import _Bad
        if not isinstance(v, dict):
            raise _Bad(where, f"must be a mapping, got {type(v).__name__}")
        return v


def design(path: Path | None = None) -> dict:
    """The chosen design (design.yaml, or a chip's design record), validated: one line naming
    the key on a bad value."""
    from ixla.schema import load
    return load(_design_schema(), path or DESIGN)


def spec(block: str = "lna") -> dict:
    """spec/<block>.yaml (default spec/lna.yaml), validated (ixla.check.spec)."""
    from ixla.check import spec as spec_mod
    return spec_mod.load(block)


def _chip(chip):
    if chip is None:
        from ixla.blocks.lna import chip as chip_mod
        return chip_mod.load("lna")
    return chip


# the kit's antenna diodes (dantenna, dpantenna: the ESD diodes) have no corners and no
# statistics (diodes.lib: "NO statistics"): the same models at every corner
DIODE_MODELS = ".include diodes.lib"


def corner_block(c: dict, mismatch: bool = False) -> str:
    sfx = "_mismatch" if mismatch else ""
    return "\n".join([f".lib cornerHBT.lib {c['hbt']}{sfx}", f".lib cornerMOSlv.lib {c['mos']}{sfx}",
                      f".lib cornerRES.lib {c['res']}{sfx}", f".lib cornerCAP.lib {c['cap']}{sfx}", DIODE_MODELS])


_KIT_LIBS = {"hbt": ("cornerHBT.lib", "hbt_typ_stat", "sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib"),
             "mos": ("cornerMOSlv.lib", "mos_tt_stat", "sg13g2_moslv_mod.lib",
                     "sg13g2_moslv_mismatch.lib\n.include sg13g2_moslv_mod_mismatch.lib"),   # + its coefficients
             "res": ("cornerRES.lib", "res_typ_stat", "resistors_mod.lib", "resistors_mod_mismatch.lib"),
             "cap": ("cornerCAP.lib", "cap_typ_stat", "capacitors_mod.lib", "capacitors_mod_mismatch.lib")}


def stat_mismatch_block() -> str:
    """Process + mismatch statistics at the typical corner: the kit's <dev>_typ_stat sections
    (cornerXXX.lib: the statistical process parameters, gauss around typical) with the
    mismatch model file in place of the plain one (the kit offers the two only separately;
    the _stat section differs from _typ only by its statistical parameters, the _mismatch model
    file from the plain one only by the per-instance agauss terms)."""
    from ixla.kit import kit_root
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    out = []
    for lib, sect, mod, mm in _KIT_LIBS.values():
        text = (models / lib).read_text()
        m = re.search(rf"^\.LIB {sect}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        if m is None or mod not in m.group(1):
            raise RuntimeError(f"{models / lib}: no section {sect} including {mod}")
        out.append(f"* {lib} {sect} with the mismatch models\n" + m.group(1).strip().replace(mod, mm))
    return "\n".join(out + [DIODE_MODELS])


def match_netlist(elements: list[dict] | None = None) -> str:
    """The stated external input match as subckt `match a b` (a: 50 ohm side, b: LNA IN).
    Elements in order from the source: {kind: series_l|series_c|shunt_l|shunt_c, value: ...}."""
    elements = elements if elements is not None else design()["match"]
    lines, node = [".subckt match a b"], "a"
    for i, e in enumerate(elements):
        last = i == len(elements) - 1
        nxt = "b" if last else f"m{i}"
        kind, v = e["kind"], float(e["value"])
        letter = "L" if kind.endswith("_l") else "C"
        if kind.startswith("series"):
            lines.append(f"{letter}{i} {node} {nxt} {v:.6g}")
            node = nxt
        else:
            lines.append(f"{letter}{i} {node} 0 {v:.6g}")
            if last:
                lines.append(f"Rshort{i} {node} b 1e-6")
    lines.append(".ends match")
    return "\n".join(lines)


# test fixture of the stability bench: an ideal DC block in place of the match (not part of the cell)
DC_BLOCK = ".subckt match a b\nCblock a b 1\n.ends match"


def dut(params: LnaParams, cell: str, dsg: dict | None = None) -> dict:
    """The placeholders dut, dutw, dutn of the LNA benches: instance Xdut (Xdutw, Xdutn) of
    `cell` on the pins of `params`, behind the design's stated package model (`package:` of
    the design, ixla.blocks.lna.package) where it has one; and nodeset, nodesetw, nodesetn."""
    from ixla.blocks.lna import package
    pkg = (dsg or {}).get("package")
    pins = nl_pins(params)
    out = {}
    for sfx in ("", "w", "n"):
        out[f"dut{sfx}"] = package.dut(cell, pins, pkg, sfx)
        # start values of the stacked bias (its operating point needs them), on the die's nodes:
        # a .nodeset on a node that only a current source and a bond wire touch stops ngspice's
        # transient ("doAnalyses: out of memory" after KLU's "needed element doesn't exist")
        x, die = f"xdut{sfx}", {p: package.die_net(p, pkg, sfx) for p in pins}
        out[f"nodeset{sfx}"] = (f".nodeset v({die['IREF']})=1.6 v({x}.nr)=0.95 v({x}.nb)=0.95 v({die['IN']})=0.85 "
                                f"v({x}.x1)=0.85 v({x}.col)=1.7")
    return out


def bench_nets(params: LnaParams, dsg: dict | None = None, suffix: str = "") -> dict:
    """{pin: the bench node the cell's pin sits on} (node 0 for a ground pin without a package)."""
    from ixla.blocks.lna import package
    return {p: package.die_net(p, (dsg or {}).get("package"), suffix) for p in nl_pins(params)}


def _iref(params: LnaParams, c: dict) -> float:
    """The reference current at corner c: the design's IREF times the corner's `bias` factor
    (the IREF pin's accuracy window, spec/lna.yaml; 1 where the corner has none)."""
    return params.iref * c.get("bias", 1.0)


def _vcc(dsg: dict, c: dict) -> float:
    return round(dsg["vcc"] * c["supply"], 4)


def mu_k(s11, s12, s21, s22):
    """Edwards-Sinsky mu (load plane) and mu' (source plane), Rollett K, |Delta| from S."""
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    mu_p = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return mu, k, abs(delta), mu_p


def _db(x):
    return 20 * np.log10(np.abs(x))


def _in_band(f, lo, hi):
    lo, hi = float(lo), float(hi)
    return (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))


def _points(d: dict, f, lo, hi):
    """The points of f in [lo, hi]; none is one line naming the data."""
    sel = _in_band(f, lo, hi)
    if not sel.any():
        raise SimError(f"{getattr(d, 'where', 'data')}: no frequency point in {float(lo):.4g}..{float(hi):.4g} Hz "
                       f"({len(f)} points, {f.min():.4g}..{f.max():.4g} Hz)")
    return sel


def reduce_sp(d: dict, band) -> dict:
    f = d["frequency"]
    b = _points(d, f, *band)
    st = _points(d, f, 0.05e9, 20e9)
    mu, k, delta, mu_p = mu_k(d["S_1_1"], d["S_1_2"], d["S_2_1"], d["S_2_2"])
    return {"s21_min_db": float(_db(d["S_2_1"][b]).min()), "s21_max_db": float(_db(d["S_2_1"][b]).max()),
            "s12_max_db": float(_db(d["S_1_2"][b]).max()),
            "s11_max_db": float(_db(d["S_1_1"][b]).max()), "s22_max_db": float(_db(d["S_2_2"][b]).max()),
            "nf_sp_max_db": float(np.real(d["NF"][b]).max()),
            "mu_min": float(mu[st].min()), "mu_prime_min": float(mu_p[st].min()), "k_min": float(k[st].min()), "delta_max": float(delta[st].max())}


def nf_from_noise(d: dict, temp_c: float, rs: float = 50.0) -> np.ndarray:
    """F(T0) in dB from input-referred noise with Rs at circuit temperature T."""
    t = temp_c + 273.15
    vn2 = np.abs(d["inoise_spectrum"]) ** 2
    f = 1 + (vn2 - 4 * K * t * rs) / (4 * K * T0 * rs)
    return 10 * np.log10(f)


def op_node(text: str, params: LnaParams, nets: dict | None = None, where="op listing"):
    """node(name) -> volts of an op listing (`print all`; `where` names it in errors): a pin of
    the cell where `nets` ({pin: bench node}, bench_nets; default: the bench nets without a
    package) places it, 0 for a pin on node 0, else the cell's internal node xdut.<name>.  A
    node the listing lacks, or whose value is not finite, is one line naming the listing."""
    v = read_op(text, where)
    nets = nets or bench_nets(params)

    def node(n):
        if n in nets:
            if nets[n] == "0":
                return 0.0
            n = nets[n]
        for key in (n.lower(), f"xdut.{n.lower()}"):
            if key in v:
                return op_value(v, key, where, "node ")
        raise SimError(f"{where}: no node {n.lower()} or xdut.{n.lower()} in the operating-point listing")
    return node


def reduce_op(text: str, params: LnaParams, nets: dict | None = None, where="op listing") -> dict:
    """Figures of an op listing: VCE of every npn13G2, VDS of every nmos, and the pins' voltages
    (the nodes placed by op_node)."""
    node = op_node(text, params, nets, where)
    vce = {}
    for d in devices(params):
        if d.kind == "npn":
            vce[d.name] = node(d.nodes[0]) - node(d.nodes[2])
    vds = {d.name: node(d.nodes[0]) - node(d.nodes[2]) for d in devices(params) if d.kind == "nmos"}
    worst = max(vce, key=vce.get)
    wm = max(vds, key=vds.get)
    return {"vce_max_v": vce[worst], "vce_max_device": worst, "vds_max_v": vds[wm], "vds_max_device": wm,
            "v_in": node("IN"),
            "v_iref": node("IREF"),
            "vcc_v": node("VCC")}            # the supply the bench applied, as ngspice solved it (row supply_v)


def op_figures(sim, params: LnaParams, iref: float, netlist: Path | None = None, dsg: dict | None = None) -> dict:
    """Figures of an op_lna.cir run: reduce_op's, the VCC current, and the supply current
    (VCC current + the IREF the bias generator sources); with the cell's `netlist`, each kit
    resistor's current density against its rating and its thermal rise (ixla.signoff.res_rating)."""
    r = reduce_op(sim.text("op.txt"), params, bench_nets(params, dsg), sim.deck.parent / "op.txt")
    r["vcc_current_a"] = abs(read_scalar(sim.text("icc.txt"), "-i(vcc)", sim.deck.parent / "icc.txt"))
    r["supply_current_a"] = r["vcc_current_a"] + iref
    if netlist is not None:
        from ixla.signoff import res_rating
        r.update(res_rating.figures(sim.text("res.txt"), Path(netlist).read_text()))
    return r


def _window(sims, k: int, t0: float, tstop: float):
    """(time, v(out)) of tran_<k>.dat from t0 on: a run that stops before tstop, a window of
    fewer than 8 points or a time that does not rise is one line naming the file."""
    d = sims.data(f"tran_{k}")
    t, y = d["time"], d["v(out)"]
    where = getattr(d, "where", f"tran_{k}.dat")
    if t[-1] < tstop * (1 - 1e-9):
        raise SimError(f"{where}: the transient ends at {t[-1]:.6g} s, before its stop time {tstop:.6g} s")
    sel = t >= t0 - 1e-15
    ts, ys = t[sel], y[sel]
    if len(ts) < 8 or not (np.diff(ts) > 0).all():
        raise SimError(f"{where}: {len(ts)} points from {t0:.6g} s on, not a rising time axis of 8 or more")
    return ts, ys


def p1db(sims, amps_v, fin, nper, tstop) -> dict:
    pin_dbm, pout_dbm = [], []
    for k, a in enumerate(amps_v):
        ts, ys = _window(sims, k, tstop - nper / fin, tstop)
        w = 2 * math.pi * fin
        c = 2 * np.trapezoid(ys * np.cos(w * ts), ts) / (ts[-1] - ts[0])
        s = 2 * np.trapezoid(ys * np.sin(w * ts), ts) / (ts[-1] - ts[0])
        vo = math.hypot(c, s)
        pin_dbm.append(10 * math.log10(a ** 2 / (8 * 50) / 1e-3))
        pout_dbm.append(10 * math.log10(vo ** 2 / (2 * 50) / 1e-3))
    pin, pout = np.array(pin_dbm), np.array(pout_dbm)
    g = pout - pin
    g0 = g[0]
    below = np.nonzero(g <= g0 - 1)[0]
    if len(below) == 0:
        ip1 = float("nan") if len(pin) < 2 else float(pin[-1])   # not compressed in the sweep
        comp = False
    else:
        i = below[0]
        x0, x1, y0, y1 = pin[i - 1], pin[i], g[i - 1] - g0, g[i] - g0
        ip1 = float(x0 + (-1 - y0) * (x1 - x0) / (y1 - y0))
        comp = True
    return {"p1db_in_dbm": ip1, "compressed_in_sweep": comp, "gain_2ghz_db": float(g0),
            "sweep_pin_dbm": pin.tolist(), "sweep_gain_db": g.tolist()}


def _read_print(text: str, names, where="print listing", rows: int | None = None) -> dict:
    """Columns of an ngspice `print v1 v2 ... > file` listing (read_print: every row whole, finite
    and in index order), as `names` in the header's order (a header column may carry the deck's
    prefix mc: mcs21 for s21).  A header of other columns or other than `rows` rows is one line
    naming `where`."""
    d = read_print(text, where)
    cols = list(d)
    if len(cols) != len(names) or any(c not in (n, f"mc{n}") for c, n in zip(cols, names)):
        raise SimError(f"{where}: columns {' '.join(cols)}, the reader takes {' '.join(names)}")
    if rows is not None and len(d[cols[0]]) != rows:
        raise SimError(f"{where}: {len(d[cols[0]])} rows, the run made {rows}")
    return {n: d[c] for c, n in zip(cols, names)}


def tran_stop(fm: dict, fin: float) -> float:
    """Transient length: the form's settling time (its tstop less nper periods of 2 GHz) plus
    nper periods of fin (at 2 GHz exactly the form's tstop)."""
    if fin == P1DB_HZ:
        return fm["tstop"]
    return fm["tstop"] - fm["nper"] / P1DB_HZ + fm["nper"] / fin


def _tran_sweep(amps, fin, tstep, tstop) -> str:
    out = []
    for k, a in enumerate(amps):
        out += [f"alter @vin[sin] = [ 0 {a:.6g} {fin:.6g} ]", f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}",
                "linearize v(out)", f"wrdata tran_{k}.dat v(out)", "destroy all"]
    return "\n".join(out)


def iip3(sims, amps_dbm, f1, f2, window, tstop) -> dict:
    """IIP3 (dBm, available power per tone) of a two-tone run per amplitude: the tones and the
    third-order products from a DFT over the last `window` seconds (whole periods of f2 - f1);
    IIP3 = Pin + (Pout(tone) - Pout(IM3))/2 with the weaker tone and the stronger product; the
    row takes the lowest amplitude's value, the others show the 3:1 slope holds."""
    out = []
    for k, pin in enumerate(amps_dbm):
        ts, ys = _window(sims, k, tstop - window, tstop)

        def amp(f):
            w = 2 * math.pi * f
            c = 2 * np.trapezoid(ys * np.cos(w * ts), ts) / (ts[-1] - ts[0])
            s_ = 2 * np.trapezoid(ys * np.sin(w * ts), ts) / (ts[-1] - ts[0])
            return 10 * math.log10(max(c * c + s_ * s_, 1e-300) / (2 * 50) / 1e-3)
        pf = min(amp(f1), amp(f2))
        pim = max(amp(2 * f1 - f2), amp(2 * f2 - f1))
        out.append({"pin_dbm": pin, "pout_dbm": pf, "pim3_dbm": pim, "iip3_dbm": pin + (pf - pim) / 2})
    slope = None
    if len(out) >= 2:
        a, b = out[0], out[-1]
        slope = (b["pim3_dbm"] - a["pim3_dbm"]) / (b["pin_dbm"] - a["pin_dbm"])
    return {"iip3_dbm": out[0]["iip3_dbm"], "oip3_dbm": out[0]["iip3_dbm"] + out[0]["pout_dbm"] - out[0]["pin_dbm"],
            "ip3_im3_slope": slope, "ip3_sweep": out}


def _two_tone_sweep(amps_dbm, f1, f2, tstep, tstop) -> str:
    out = []
    for k, p in enumerate(amps_dbm):
        a = math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10))
        out += [f"alter @vin[sin] = [ 0 {a:.6g} {f1:.6g} ]", f"alter @vin2[sin] = [ 0 {a:.6g} {f2:.6g} ]",
                f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}", "linearize v(out)",
                f"wrdata tran_{k}.dat v(out)", "destroy all"]
    return "\n".join(out)


def ip3_setup(fm: dict, fin: float) -> tuple[float, float, float, float]:
    """(f1, f2, window, tstop) of the two-tone bench around fin."""
    f1, f2 = fin - IP3_SPACING_HZ / 2, fin + IP3_SPACING_HZ / 2
    window = fm["ip3_windows"] / IP3_SPACING_HZ
    return f1, f2, window, fm["ip3_settle"] + window


ALL_BENCHES = ("sp_band", "sp_wide", "noise", "op", "p1db", "iip3", "mc", "mcp")
MC_BENCH = "mc_lna"         # spec rows of this bench name the corners the Monte Carlo runs at
MC_FIGS = (("icc", "supply_current_a", +1), ("s21", "s21_min_db", -1), ("s11", "s11_max_db", +1),
           ("nf", "nf_max_db", +1), ("s12", "s12_max_db", +1))   # (column, figure, worse direction)


def mismatch_netlist(netlist: Path) -> Path:
    """The netlist as the kit's mismatch libraries take it: their subcircuits (cap_cmim,
    npn13G2, the resistors) have no `m` parameter, so an `m=1` on an instance (kpex writes one
    on every device) is dropped; a copy beside the netlist (<name>.mm.spice) where anything
    changed, else the netlist itself."""
    return _variant(netlist, lambda text: re.sub(r"^(X\S*\s.*?)\s+m=1(?=\s|$)", r"\1", text, flags=re.M | re.I),
                    ".mm.spice")


def self_heating_netlist(netlist: Path) -> Path:
    """The netlist with sw_et=1 on every kit resistor (ixla.signoff.res_rating): a copy beside
    it (<name>.et.spice) where an instance lacked it (an extracted netlist), else itself."""
    from ixla.signoff.res_rating import with_self_heating
    return _variant(netlist, with_self_heating, ".et.spice")


def _variant(netlist: Path, change, suffix: str) -> Path:
    """`change` (text -> text) applied to the netlist: a copy beside it named <name><suffix>
    where anything changed (rewritten only when different), else the netlist itself."""
    text = Path(netlist).read_text()
    new = change(text)
    if new == text:
        return Path(netlist)
    out = Path(netlist).with_suffix(suffix)
    if not out.is_file() or out.read_text() != new:
        out.write_text(new)
    return out


def mc_corners(spec_: dict) -> list[str]:
    from ixla.check import spec as spec_mod
    out = []
    for r in spec_["rows"]:
        if r["bench"] == MC_BENCH:
            out += [c for c in spec_mod.row_corners(spec_, r) if c not in out]
    return out


def reduce_mc(d: dict, iref: float, nf_offset: float) -> dict:
    """Per-figure statistics of a mc_lna run (each figure the worst over the band per run):
    mean, sigma, worst run, and the 3-sigma bound on the worse side, as mc_<figure>_3s (the
    rows' measures).  The supply current includes IREF; NF (.sp noise) is shifted by
    `nf_offset`, the .noise bench's NF minus the .sp one at the nominal point of the corner."""
    d = dict(d)
    d["icc"] = d["icc"] + iref
    d["nf"] = d["nf"] + nf_offset
    out = {"runs": int(len(d["icc"])), "nf_offset_db": nf_offset}
    for col, fig, sgn in MC_FIGS:
        x = d[col]
        mean, std = float(x.mean()), float(x.std(ddof=1))
        out[fig] = {"mean": mean, "std": std, "worst": float(x.max() if sgn > 0 else x.min()),
                    "bound_3s": mean + sgn * 3 * std}
    return out


def characterize(netlist: Path | None = None, cell: str | None = None, view: str = "sch",
                 form: str = "short", corners: list[str] | None = None, params: LnaParams | None = None,
                 write_json: bool = True, benches: tuple[str, ...] = ALL_BENCHES,
                 tag: str | None = None, chip=None, match: list[dict] | None = None) -> dict:
    """Run the benches (default: every one) at every corner; return {corner: {figure: value}}
    (worst over band).  `benches` picks a subset of ALL_BENCHES; `tag` names the run folders.
    `chip` (ixla.blocks.lna.chip.Chip, default the block `lna`) gives the spec (corners, band)
    and the design (supply, match, MC seed, bench frequencies); `match` replaces its match."""
    chip = _chip(chip)
    dsg = chip.design
    sp_ = chip.spec
    fm = FORMS[form]
    params = params or LnaParams(**dsg["params"])
    if netlist is None:
        netlist = write(params.n, params.ic, block=chip.block,
                        **{k: v for k, v in asdict(params).items() if k not in ("n", "ic")})
    if params.res_self_heating:             # an extracted netlist carries the resistors as LVS sees them
        netlist = self_heating_netlist(netlist)
    cell = cell or cell_name(params.n, chip.block)
    band = [float(x) for x in sp_["band_hz"]]
    match = match_netlist(match if match is not None else dsg["match"])
    corners = corners or list(sp_["corners"])
    if view == "pex":
        from ixla.signoff.pex import check_rc
        check_rc(sp_, {cn: sp_["corners"][cn] for cn in corners})
    fin = chip.p1db_hz
    tstop = tran_stop(fm, fin)
    fnf, fnf2 = chip.mc_hz
    pre = "lna" if chip.block == "lna" else chip.block
    calls, index = [], []
    for cn in corners:
        c = sp_["corners"][cn]
        base = dict(netlist=Path(netlist).resolve(), cell=cell, corner=corner_block(c), temp=c["temp"],
                    vcc=_vcc(dsg, c), iref=_iref(params, c), match=match, **dut(params, cell, dsg))
        t = f"{tag or f'{pre}_{view}_{form}'}_{cn}"
        calls.append(("sp_lna.cir", f"{t}_sp_band", dict(base, fstart=band[0], fstop=band[1],
                                                           npts=fm["band_npts"]) | {"sweep": "lin"}))
        index.append((cn, "sp_band"))
        # stability of the cell itself between 50 ohm ports (a DC block only): mu is invariant
        # under the lossless input match, whose total reflection far above the band (|S11| = 1)
        # would make mu of the cascade 0/0 there
        calls.append(("sp_lna.cir", f"{t}_sp_wide", dict(base, fstart=0.05e9, fstop=20e9, match=DC_BLOCK,
                                                           npts=fm["sp_npts"], sweep="dec")))
        index.append((cn, "sp_wide"))
        calls.append(("noise_lna.cir", f"{t}_noise", dict(base, fstart=band[0], fstop=band[1],
                                                            npts=fm["noise_npts"])))
        index.append((cn, "noise"))
        calls.append(("op_lna.cir", f"{t}_op", base))
        index.append((cn, "op"))
        if cn == "typ":
            amps = [math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) for p in fm["amps_dbm"]]
            calls.append(("tran_lna_p1db.cir", f"{t}_p1db",
                          dict(base, fin=fin, sweep=_tran_sweep(amps, fin, fm["tstep"], tstop))))
            index.append((cn, "p1db"))
            if any(r["measure"] == "iip3_dbm" for r in sp_["rows"]):
                f1, f2, window, t3 = ip3_setup(fm, fin)
                calls.append(("tran_lna_iip3.cir", f"{t}_iip3",
                              dict(base, f1=f1, f2=f2, sweep=_two_tone_sweep(fm["ip3_dbm"], f1, f2, fm["tstep"], t3))))
                index.append((cn, "iip3"))
            calls.append(("mc_lna_bias.cir", f"{t}_mc",
                          dict(base, netlist=mismatch_netlist(base["netlist"]), corner=corner_block(c, mismatch=True), runs=fm["mc_runs"],
                               seed=dsg["mc_seed"], fnf=fnf, fnf2=fnf2)))
            index.append((cn, "mc"))
        if cn in mc_corners(sp_):
            calls.append(("mc_lna.cir", f"{t}_mcp",
                          dict(base, netlist=mismatch_netlist(base["netlist"]), corner=stat_mismatch_block() if cn == "typ" else corner_block(c, mismatch=True),
                               runs=fm["mc_runs"], seed=dsg["mc_seed"], npts=fm["band_npts"],
                               fstart=band[0], fstop=band[1])))
            index.append((cn, "mcp"))
    keep = [k for k, (_, what) in enumerate(index) if what in benches]
    calls, index = [calls[k] for k in keep], [index[k] for k in keep]
    sims = run_many(calls)
    out = {cn: {"temp_c": sp_["corners"][cn]["temp"], "iref_a": _iref(params, sp_["corners"][cn])}
           for cn in corners}                 # vcc_v: measured by the op bench (reduce_op)
    for (cn, what), sim in zip(index, sims):
        r = out[cn]
        if what == "sp_band":
            d = sim.data("sp")
            red = reduce_sp(d, band)
            r.update({k: red[k] for k in ("s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db",
                                          "s12_max_db", "nf_sp_max_db")})
            r["curves"] = {"f_hz": d["frequency"].tolist(), "s21_db": _db(d["S_2_1"]).tolist(),
                           "s11_db": _db(d["S_1_1"]).tolist(), "nf_sp_db": np.real(d["NF"]).tolist()}
        elif what == "sp_wide":
            red = reduce_sp(sim.data("sp"), (0.05e9, 20e9))
            r.update({k: red[k] for k in ("mu_min", "mu_prime_min", "k_min", "delta_max")})
        elif what == "noise":
            d = sim.data("noise")
            nf = nf_from_noise(d, sp_["corners"][cn]["temp"])
            r["nf_max_db"] = float(nf.max())
            r["nf_min_db"] = float(nf.min())
            r["curves_nf"] = {"f_hz": d["frequency"].tolist(), "nf_db": nf.tolist()}
        elif what == "op":
            r.update(op_figures(sim, params, r["iref_a"], netlist, dsg))
        elif what == "p1db":
            amps = [math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) for p in fm["amps_dbm"]]
            r.update(p1db(sim, amps, fin, fm["nper"], tstop))
            if fin != P1DB_HZ:
                r["p1db_hz"] = fin
        elif what == "iip3":
            f1, f2, window, t3 = ip3_setup(fm, fin)
            r.update(iip3(sim, fm["ip3_dbm"], f1, f2, window, t3))
        elif what == "mcp":
            d = _read_print(sim.text("mc.txt"), ("icc", "s21", "s11", "nf", "s12"),   # columns in this order
                            sim.deck.parent / "mc.txt", fm["mc_runs"])
            if "nf_max_db" not in r or "nf_sp_max_db" not in r:
                raise SimError(f"{sim.deck}: the mc_lna NF at {cn} is shifted by the noise bench's NF minus the "
                               f".sp NF, and the run has no noise or sp_band figures there (run them with mcp)")
            off = r["nf_max_db"] - r["nf_sp_max_db"]
            m = reduce_mc(d, r["iref_a"], off)
            m.update(seed=dsg["mc_seed"], kind="process + mismatch (kit _stat with mismatch models)" if cn == "typ"
                     else "mismatch around the corner (kit _mismatch libraries)")
            r["mcp"] = m
            for _, fig, _ in MC_FIGS:
                r[f"mc_{fig}_3s"] = m[fig]["bound_3s"]
            mcdir = BUILD / "results"
            mcdir.mkdir(parents=True, exist_ok=True)
            np.savetxt(mcdir / f"mc_{pre}_{view}_{cn}.csv",
                       np.column_stack([d["icc"] + r["iref_a"], d["s21"], d["s11"], d["nf"] + off, d["s12"]]),
                       delimiter=",", header="isupply_incl_iref_a,s21_min_db,s11_max_db,nf_max_db,s12_max_db", comments="")
        elif what == "mc":
            d = _read_print(sim.text("mc.txt"), ("icc", "vin", "nf", "s21"), sim.deck.parent / "mc.txt", fm["mc_runs"])
            d["icc"] = d["icc"] + r["iref_a"]          # supply current including IREF
            r["mc"] = {"runs": len(d["icc"]), "seed": dsg["mc_seed"],
                       "icc_mean_a": float(d["icc"].mean()), "icc_std_a": float(d["icc"].std(ddof=1)),
                       "icc_max_a": float(d["icc"].max()),
                       "nf_mean_db": float(d["nf"].mean()), "nf_std_db": float(d["nf"].std(ddof=1)),
                       "nf_max_db": float(d["nf"].max()), "s21_min_db": float(d["s21"].min())}
            if (fnf, fnf2) != MC_HZ:
                r["mc"]["f_hz"] = [fnf, fnf2]
            mcdir = BUILD / "results"
            mcdir.mkdir(parents=True, exist_ok=True)
            np.savetxt(mcdir / f"mc_{pre}_bias_{view}.csv", np.column_stack([d["icc"], d["vin"], d["nf"], d["s21"]]),
                       delimiter=",", header="isupply_incl_iref_a,v_in_v,nf_db,s21_db", comments="")
    if write_json:
        res = chip.results(view)
        res.parent.mkdir(parents=True, exist_ok=True)
        res.write_text(json.dumps({"form": form, "cell": cell, "netlist": str(netlist), "corners": out}, indent=1))
    return out


def check(results: dict, spec_: dict | None = None) -> list[str]:
    """Spec rows violated by results (spec/lna.yaml unless `spec_`, a chip's table): one line
    each with the numbers.  Every row the table has that a bench measures (not the layout's
    rows, e.g. area), at the corners it names, of the figures in `results` ({corner: figures});
    a corner the results lack, or a figure that is missing or not a finite number, is a line
    `not measured` (never a pass)."""
    from ixla.check import spec as spec_mod
    sp_ = spec_ or spec()
    bad = []
    for r in sp_["rows"]:
        if spec_mod.row_views(sp_, r) == ["layout"]:
            continue
        for cn in spec_mod.row_corners(sp_, r):
            v = results.get(cn, {}).get(r["measure"]) if isinstance(results.get(cn), dict) else None
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                bad.append(f"{r['id']} {cn}: not measured ({r['measure']} "
                           f"{'missing' if v is None else repr(v)[:20]}) vs limit {r['limit']}")
                continue
            v = v * r.get("scale", 1.0)
            m = (v - r["limit"]) if r["kind"] == "min" else (r["limit"] - v)
            if not (m > 0 if r.get("strict") else m >= 0):
                bad.append(f"{r['id']} {cn}: {v:.3g} {r['unit']} vs limit {r['limit']}")
    return bad


# ---- the full PVT matrix (spec `pvt`): long form, and the record of its worst corners ----

PVT_BENCHES = ("sp_band", "sp_wide", "noise", "op")     # the benches of the rows checked at `all`


def pvt_results(chip, view: str) -> Path:
    return BUILD / "results" / f"{chip.block}_pvt_{view}.json"


def _pvt_points(points, dsg, band, fm) -> str:
    """The control block of pvt_lna.cir: per supply factor point k the benches (one deck per
    process corner and temperature: changing the temperature inside a run, `option temp`,
    slowed later operating points by minutes after a NaN in the temperature limiting)."""
    out = []
    for k, (t, sup) in enumerate(points):
        v = round(dsg["vcc"] * sup, 4)
        out += [f"alter vcc dc={v:g}", f"alter vccw dc={v:g}", f"alter vccn dc={v:g}",
                "op", f"print all > op_{k}.txt", f"print -i(vcc) > icc_{k}.txt",
                f"sp lin {fm['band_npts']} {band[0]:.6g} {band[1]:.6g}",
                f"wrdata spb_{k}.dat S_1_1 S_2_1 S_1_2 S_2_2",
                f"sp dec {fm['sp_npts']} 0.05e9 20e9",
                f"wrdata spw_{k}.dat S_3_3 S_4_3 S_3_4 S_4_4",
                f"noise v(outn) vin lin {fm['noise_npts']} {band[0]:.6g} {band[1]:.6g}",
                "setplot previous", f"wrdata noise_{k}.dat inoise_spectrum", "destroy all"]
    return "\n".join(out)


def pvt_figures(sim, k: int, temp: float, params: LnaParams, band, dsg: dict | None = None) -> dict:
    """The figures of point k of a pvt_lna.cir run (those of sp_band, sp_wide, noise and op)."""
    b = sim.data(f"spb_{k}")
    f = b["frequency"]
    ib = _in_band(f, *band)
    r = {"s21_min_db": float(_db(b["S_2_1"][ib]).min()), "s21_max_db": float(_db(b["S_2_1"][ib]).max()),
         "s11_max_db": float(_db(b["S_1_1"][ib]).max()), "s22_max_db": float(_db(b["S_2_2"][ib]).max()),
         "s12_max_db": float(_db(b["S_1_2"][ib]).max())}
    w = sim.data(f"spw_{k}")
    mu, kk, delta, mu_p = mu_k(w["S_3_3"], w["S_3_4"], w["S_4_3"], w["S_4_4"])
    r.update(mu_min=float(mu.min()), mu_prime_min=float(mu_p.min()), k_min=float(kk.min()), delta_max=float(delta.max()))
    nf = nf_from_noise(sim.data(f"noise_{k}"), temp)
    r.update(nf_max_db=float(nf.max()), nf_min_db=float(nf.min()))
    r.update(reduce_op(sim.text(f"op_{k}.txt"), params, bench_nets(params, dsg), sim.deck.parent / f"op_{k}.txt"))
    r["vcc_current_a"] = abs(read_scalar(sim.text(f"icc_{k}.txt"), "-i(vcc)", sim.deck.parent / f"icc_{k}.txt"))
    r["supply_current_a"] = r["vcc_current_a"] + params.iref
    return r


def pvt_run(netlist: Path | None = None, cell: str | None = None, view: str = "sch", chip=None,
            form: str = "short", temps: list[float] | None = None, resume: bool = False) -> dict:
    """Every corner of the spec's PVT matrix (ixla.check.spec.pvt_matrix) through the AC/noise/
    DC benches (those of PVT_BENCHES, one pvt_lna.cir run per process corner covering its
    temperatures and supplies), in parallel; writes build/results/<block>_pvt_<view>.json
    ({corners: {name: figures}}) and returns its corners.  Every finished deck goes at once into
    the progress file beside it (<...>.partial.json, read back by resume); the results file is
    written only when every corner asked for ran, and a deck that fails stops the run with one
    error naming it (no corner is dropped from a record)."""
    import time
    from ixla.check import spec as spec_mod
    from ixla.errors import UsageError
    chip = _chip(chip)
    dsg, sp_ = chip.design, chip.spec
    matrix = spec_mod.pvt_matrix(sp_)
    if not matrix:
        raise UsageError(f"spec {sp_['_path']}: no 'pvt' matrix to run")
    if view == "pex":
        from ixla.signoff.pex import check_rc
        check_rc(sp_, matrix)
    fm = FORMS[form]
    params = LnaParams(**dsg["params"])
    if netlist is None:
        netlist = write(params.n, params.ic, block=chip.block,
                        **{k: v for k, v in asdict(params).items() if k not in ("n", "ic")})
    if params.res_self_heating:
        netlist = self_heating_netlist(netlist)
    cell = cell or cell_name(params.n, chip.block)
    band = chip.band
    out = pvt_results(chip, view)
    progress = out.with_suffix(".partial.json")
    res: dict = {}
    for prev in (out, progress) if resume else ():   # keep what an earlier run of the same matrix measured
        if prev.is_file():
            old = json.loads(prev.read_text())
            if old.get("form") == form and old.get("netlist") == str(netlist):
                res.update({k: v for k, v in old["corners"].items() if k in matrix})
    groups: dict = {}
    for name, c in matrix.items():
        if name in res or (temps is not None and c["temp"] not in temps):
            continue
        key = tuple((k, c[k]) for k in ("hbt", "mos", "res", "cap") if k in c) + (("temp", c["temp"]),)
        groups.setdefault(key, []).append(name)
    by_temp: dict = {}
    for key, names in groups.items():
        by_temp.setdefault(dict(key)["temp"], []).append((key, names))
    lanes = list(by_temp.values())
    groups = dict(x for i in range(max(map(len, lanes))) for lane in lanes if i < len(lane) for x in [lane[i]])
    t0 = time.monotonic()
    calls = []
    for key, names in groups.items():
        points = [(matrix[n]["temp"], matrix[n]["supply"]) for n in names]
        proc = dict(key)
        pname = "_".join(names[0].split("_")[:2])
        calls.append(("pvt_lna.cir", f"{chip.block}_pvt_{view}_{form}_{pname}",
                      dict(netlist=Path(netlist).resolve(), cell=cell, corner=corner_block(proc), temp=proc["temp"],
                           match=match_netlist(dsg["match"]), vcc=dsg["vcc"], iref=params.iref, **dut(params, cell, dsg),
                           points=_pvt_points(points, dsg, band, fm))))
    # each finished deck is written at once into the progress file (a run that stops keeps what
    # it measured, resume goes on from there); the decks of the slow 125 C operating points
    # (self-heating: gmin stepping) interleave with the others
    from concurrent.futures import ThreadPoolExecutor, as_completed
    from ixla.sim.ngspice import jobs, run_bench
    out.parent.mkdir(parents=True, exist_ok=True)
    failed = []
    items = list(groups.items())
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        futs = {ex.submit(run_bench, b, t, **kw): it for it, (b, t, kw) in zip(items, calls)}
        for fut in as_completed(futs):
            key, names = futs[fut]
            try:
                sim = fut.result()
            except SimError as e:
                failed.append(f"{names[0]}..: {e}")
                continue
            for k, n in enumerate(names):
                c = matrix[n]
                res[n] = {"temp_c": c["temp"], "iref_a": params.iref,
                          **pvt_figures(sim, k, c["temp"], params, band, dsg)}
            write_atomic(progress, json.dumps({"form": form, "view": view, "netlist": str(netlist),
                                               "matrix": len(matrix), "corners": res}, indent=0))
    if failed:
        raise SimError(f"PVT matrix of {chip.block} ({view}): {len(failed)} deck(s) failed, the results file "
                       f"is not written (`--resume` goes on from {progress.name}); first: {failed[0]}")
    write_atomic(out, json.dumps({"form": form, "view": view, "netlist": str(netlist), "matrix": len(matrix),
                                  "temps": temps, "seconds": round(time.monotonic() - t0, 1), "corners": res},
                                 indent=0))
    progress.unlink(missing_ok=True)
    return res


def worst_of(spec_: dict, results: dict) -> dict:
    """{row id: {"corner": name, "value": scaled value, "margin": margin}} of every row checked
    at `all` corners: the corner of least margin.  A figure that is missing there, not a number
    or not finite counts as worst: the first such corner is the row's, recorded as
    {"corner": name, "value": None, "margin": None, "missing": True}."""
    out = {}
    for r in spec_["rows"]:
        if r["corners"] != "all" or not results:
            continue
        best = None
        for cn, fig in results.items():
            v = fig.get(r["measure"])
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                best = (None, cn, None)
                break
            v = v * r.get("scale", 1.0)
            m = (v - r["limit"]) if r["kind"] == "min" else (r["limit"] - v)
            if best is None or m < best[0]:
                best = (m, cn, v)
        if best[0] is None:
            out[r["id"]] = {"corner": best[1], "value": None, "margin": None, "missing": True}
        else:
            out[r["id"]] = {"corner": best[1], "value": round(float(best[2]), 4), "margin": round(float(best[0]), 4)}
    return out


def record_worst(chip=None, views: tuple[str, ...] = ("sch", "pex")) -> Path:
    """Write the spec's pvt.worst record (e.g. spec/worst/lna.yaml) from the matrix results
    build/results/<block>_pvt_<view>.json of `views`: per row and view the worst corner.  A row
    whose figure a corner lacks (worst_of: missing) stops it with one line naming the row, the
    view and the corner; no record is written."""
    import yaml
    from ixla.check import spec as spec_mod
    from ixla.errors import UsageError
    chip = _chip(chip)
    path = spec_mod.worst_path(chip.spec)
    if path is None:
        raise UsageError(f"spec {chip.spec['_path']}: pvt.worst names no file to record")
    view_name = {sfx: v for v, sfx in chip.spec["views"].items()}
    rows: dict = {}
    lines = []
    for v in views:
        p = pvt_results(chip, v)
        if not p.is_file():
            raise UsageError(f"{p}: no matrix results; run the long form first (make lna-pvt)")
        d = json.loads(p.read_text())
        n, full = len(d["corners"]), len(spec_mod.pvt_matrix(chip.spec))
        if n != full:
            raise UsageError(f"{p}: {n} of the matrix's {full} corners; the worst corners are recorded from the "
                             f"whole matrix only (make lna-pvt, without --temps)")
        lines.append(f"# {view_name.get(v, v)}: all {full} corners of the matrix, {d['form']} form, "
                     f"{Path(d['netlist']).name}")
        for rid, w in worst_of(chip.spec, d["corners"]).items():
            if w.get("missing"):
                raise UsageError(f"{p}: row {rid} has no finite figure at corner {w['corner']} (view {v}); "
                                 f"the worst corners are not recorded")
            rows.setdefault(rid, {})[view_name.get(v, v)] = w
    head = [f"# Worst corners of spec/{chip.block}.yaml's PVT matrix per row and view: generated by",
            f"# `python -m ixla.blocks.lna.benches --block {chip.block} --record-worst` (make lna-pvt); do not edit.",
            "# The short form runs typ + these corners; the checker holds every row there."] + lines
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(head) + "\n" + yaml.safe_dump({"rows": rows}, sort_keys=False, default_flow_style=None))
    tmp.replace(path)
    return path


def write_cell(n: int | None = None, chip=None) -> Path:
    """Write the chosen design's lna_n<N> (or the chip's <chip>_n<N>) SPICE and CDL (other N:
    same values, IC scaled by N)."""
    chip = _chip(chip)
    dsg = chip.design["params"]
    n = n or dsg["n"]
    kw = {k: v for k, v in dsg.items() if k not in ("n", "ic")}
    return write(n, dsg["ic"], block=chip.block, **kw)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.benches",
                                 description="LNA benches over corners -> build/results/<block>_<view>.json")
    ap.add_argument("--block", default="lna", help="the LNA's spec block: lna (default) or a chip (spec/<chip>.yaml)")
    ap.add_argument("--view", default="sch", help="label of the netlist (sch, pex, ...)")
    ap.add_argument("--form", choices=sorted(FORMS), default="short")
    ap.add_argument("--netlist", help="netlist holding the LNA subckt (default: the generated schematic)")
    ap.add_argument("--cell", help="subckt name in --netlist (default <block>_n<N>)")
    ap.add_argument("--write-only", action="store_true", help="only write the schematic netlists")
    ap.add_argument("--pvt", action="store_true",
                    help="run the spec's whole PVT matrix (AC, noise, DC benches) -> build/results/<block>_pvt_<view>.json")
    ap.add_argument("--temps", help="--pvt: only these matrix temperatures (comma-separated °C)")
    ap.add_argument("--resume", action="store_true", help="--pvt: keep the corners an earlier run measured")
    ap.add_argument("--record-worst", metavar="VIEWS",
                    help="write the spec's pvt.worst record from the matrix results of VIEWS (e.g. sch,pex)")
    a = ap.parse_args(argv)
    from ixla.blocks.lna import chip as chip_mod
    # the matrix's long form runs where the record it writes is missing: the spec without it
    chip = chip_mod.load(a.block, record=not (a.pvt or a.record_worst))
    if a.write_only:
        print(write_cell(chip=chip))
        return 0
    if a.record_worst:
        path = record_worst(chip, tuple(a.record_worst.split(",")))
        print(path.read_text())
        print(f"-> {path}")
        return 0
    if a.pvt:
        import time
        t0 = time.monotonic()
        temps = [float(x) for x in a.temps.split(",")] if a.temps else None
        res = pvt_run(Path(a.netlist) if a.netlist else None, a.cell, a.view, chip, a.form, temps, a.resume)
        for rid, w in worst_of(chip.spec, res).items():
            print(f"{rid:16s} worst {w['corner']:18s} " + ("MISSING (no finite figure)" if w.get("missing") else
                                                          f"{w['value']:.4g} (margin {w['margin']:+.3g})"))
        print(f"{len(res)} corners in {time.monotonic() - t0:.0f} s -> {pvt_results(chip, a.view)}")
        return 0
    try:
        res = characterize(Path(a.netlist) if a.netlist else None, a.cell, a.view, a.form, chip=chip)
    except SimError as e:
        print(f"lna_benches: error: {e}", file=sys.stderr)
        return 1
    for line in summary(res):
        print(line)
    for line in check(res, chip.spec):
        print("SPEC NOT MET:", line)
    print(f"-> {chip.results(a.view)}")
    return 0


def summary(res: dict) -> list[str]:
    """One line per corner with the rows' figures."""
    return [f"{cn:5s} S21>={r['s21_min_db']:.2f} dB  S11<={r['s11_max_db']:.2f} dB  "
            f"NF<={r['nf_max_db']:.3f} dB  mu>={r['mu_min']:.3f}  Icc+Iref={r['supply_current_a']*1e3:.2f} mA "
            f"(Ivcc {r['vcc_current_a']*1e3:.2f})  "
            f"VCEmax={r['vce_max_v']:.3f} V" + (f"  iP1dB={r['p1db_in_dbm']:.1f} dBm" if "p1db_in_dbm" in r else "")
            for cn, r in res.items()]


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.blocks.lna.benches", main))
