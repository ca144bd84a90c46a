"""Verilog-A view (the sixth view, `<cell>.va`, compiled by openvaf to `<cell>.osdi`) of the flash
ADC's leaf cells: the comparator adc_comp_*, the reference ladders adc_ladder_b<B>_*, the encoder
gate cells adc_<gate>_* and the encoders adc_enc_b<B> (docs/adc_va.md).

Every model has the transistor-level cell's pins in its SPICE subckt order (read from the subckt
line the cell's SPICE view writes) and is written from the cell's parameters and measured figures:

  comparator  clocked behavioural comparator: a latch node seeded while CLK is low by the input
              difference vd = (VIP - VIN) - (VRP - VRN) - offset - trim_step * code and
              regenerating with the measured time constant while CLK is high, so the decision
              time grows as tau ln(1/|vd|) (metastability included); an SR state that holds the
              decision through reset; full-swing outputs through a driver resistance; input,
              clock and CV^2 f supply charge from the measured figures (comp_figures()).
  ladder      one resistor per segment between the same taps, R from the kit's r3_cmc rsil card as
              the SPICE netlist instantiates it (sheet resistance of the corner, the subckt's
              effective width, the two heads), with its temperature coefficients.
  gates       combinational logic of the cell's truth table (inputs thresholded at VDD/2), an
              inertial delay and an output driver whose rise/fall resistance gives the measured
              transition times into the stated load; the flip-flop as master-slave track/hold.
  encoder     the encoder's gate netlist (bubble correction, Gray, binary) as logic at VDD/2 and
              one master-slave register per output bit, clock-to-output delay of the clock buffer
              plus the flip-flop as measured on the gate cells.

openvaf/OSDI in ngspice has no event statements (@cross, @timer) and no transition/absdelay
(they compile but do nothing or crash ngspice, measured), so every state lives on an internal node
as a charge: sampling and holding are switched conductances, delays are RC stages, decisions
are tanh thresholds.

    python -m ixla.blocks.adc.va comp|gates|ladder B|enc B [--outdir D] [--no-compile]
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from functools import lru_cache
from itertools import product
from pathlib import Path

from ixla import BUILD
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.blocks.adc import ladder as L
from ixla.kit import KitError, ngspice_dir
from ixla.sim.ngspice import SimError, write_atomic
from ixla.views.va import compile_va

CELLS = BUILD / "cells"
CN = 1e-15                 # F, normalising capacitance of the internal state nodes
VS = 0.02                  # V, width of the tanh thresholds at VDD/2
HEADER = '`include "constants.vams"\n`include "disciplines.vams"\n'


def subckt_pins(spice: str, name: str | None = None) -> list[str]:
    """Port list of the (first, or the named) .subckt line of a SPICE text."""
    for line in spice.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and (name is None or w[1] == name):
            return [x for x in w[2:] if "=" not in x]
    raise ValueError(f"no .subckt {name or ''} in the SPICE text")


def _module_head(name: str, pins: list[str], internal: list[str]) -> str:
    s = HEADER + f"\nmodule {name}({', '.join(pins)});\n"
    s += f"    inout {', '.join(pins)};\n    electrical {', '.join(pins)};\n"
    if internal:
        s += f"    electrical {', '.join(internal)};\n"
    return s


def _thr(v: str, vss: str = "VSS") -> str:
    """Logic level 0..1 of pin voltage `v` (against `vss`), threshold at vh = VDD/2."""
    return f"0.5 * (1 + tanh((V({v}, {vss}) - vh) / vs))"


# ================================================================ comparator
def comp_figures(p: comp.CompParams | None = None, workers: int = 2) -> dict:
    """The comparator's measured figures at the typical corner (comp_benches.TYP): from the
    converter.yaml record (comp_record: the decision-time slope tau_in and the trim step) and
    from comp_benches' own typical-corner decks, the same decks (text and tag) the short and long
    forms run, reused when they ran already: the ±1/4 LSB functional deck (output time t_out at
    ±1/4 LSB as decision_reduce reads it, the outputs' 10-90 % rise time into CLOAD, supply and
    clock energy per conversion) and the input-capacitance deck at VRP - VRN = 0."""
    import numpy as np

    from ixla.blocks.adc import comp_benches as CB
    from ixla.blocks.adc import converter as C
    p = p or comp.design()
    rec = C.design()["comp_record"]
    key = "/".join(str(x) for x in CB.TYP)
    if key not in rec["decision"]:
        raise KitError(f"converter.yaml comp_record has no decision figures at {key}")
    n = CB.write_netlist(p)
    q = CB.lsb()
    vids = [q / 4, -q / 4, q / 4, -q / 4]
    calls = [CB.functional_calls(n, p, CB.TYP, vids, vrd=0.0), CB.cin_calls(n, p, CB.TYP, 0.0)]
    sims, errors = CB.run_all(calls, ["func", "cin"], resume=True, workers=workers)
    if errors:
        raise SimError(f"comparator figures at {key}: " + "; ".join(f"{k}: {v}" for k, v in errors.items()))
    rows = CB.functional_reduce(sims["func"], CB.TYP, vids)
    pw = CB.power_reduce(sims["func"], CB.TYP)
    d = sims["func"].data("tran")
    vdd = CB.TYP[2]
    t, op = d["time"], d["v(outp)"]
    rises = []
    for i in range(1, len(vids)):
        t10 = CB._cross(t, op, 0.1 * vdd, (i + 0.5) / CB.conditions()["fs"], (i + 1.5) / CB.conditions()["fs"])
        t90 = CB._cross(t, op, 0.9 * vdd, t10 or 0, (i + 1.5) / CB.conditions()["fs"]) if t10 else None
        if t10 and t90 and op[np.searchsorted(t, t90)] > op[np.searchsorted(t, t10)]:
            rises.append(t90 - t10)
    c = CB.conditions()
    return dict(corner=key, t_out_q=float(max(r["t_out"] for r in rows[1:])),
                t_rise=float(np.median(rises)), e_conv=pw["e_conv"], e_clk=pw["e_clk"],
                c_diff=CB.cin_reduce(sims["cin"], CB.TYP, 0.0)["c_diff"],
                tau_in=float(rec["decision"][key]["tau_in"]), trim_step=float(rec["mc"]["step"]),
                record=str(rec.get("source", "converter.yaml comp_record")), vdd=vdd, lsb=q,
                fs=c["fs"], cload=c["cload"])


XTH = 1.0          # latch level at which the SR state is set
XS = 0.5           # largest seed of the latch (input beyond VSAT): below XTH - 3 * WTH
WTH = 0.1          # width of the set threshold
T_TRK = 5e-12      # s, the latch seed's tracking time constant while CLK is low
T_SET = 1e-12      # s, SR state set time constant
GAMMA = 4.0        # output level = VDD (1 + tanh(GAMMA o)) / 2


def regen_time(x0: float, xth: float = XTH) -> float:
    """Time (in units of tau) the latch dx/dt = (2 tanh x - x) / tau takes from x0 to xth."""
    from scipy.integrate import quad
    f = lambda x: 1.0 / (2 * math.tanh(x) - x) - 1.0 / x      # regular part
    return math.log(xth / x0) + quad(f, x0, xth)[0]


def comp_timing(fig: dict) -> dict:
    """Model constants from the figures: the latch regenerates with tau = tau_in (the measured
    slope of the decision time against ln 1/|vd|); its seed is linear in vd up to VSAT = VDD/2
    (kseed = XS / VSAT); the fixed part of t_out(1/4 LSB) that the latch does not take is an
    inertial delay (RC t_d, threshold at 1/2: t_d ln 2) behind the SR state; the driver
    resistance gives the measured 10-90 % output rise into CLOAD, and its RC delays the
    OUTP = OUTN crossing by ln 2 r_out CLOAD."""
    tau = fig["tau_in"]
    vsat = fig["vdd"] / 2
    kseed = XS / vsat
    r_out = fig["t_rise"] / (2.2 * fig["cload"])
    x0 = XS * math.tanh(kseed * fig["lsb"] / 4 / XS)
    t_lat = tau * regen_time(x0)
    t_o = 1.2 * T_SET
    t_fix = fig["t_out_q"] - t_lat - t_o - math.log(2) * r_out * fig["cload"]
    if t_fix <= 0:
        raise ValueError(f"comparator figures leave no fixed delay (t_out {fig['t_out_q']:.3g} s, latch {t_lat:.3g} s)")
    c_sw = fig["e_conv"] / fig["vdd"] ** 2 - fig["cload"]
    return dict(tau=tau, kseed=kseed, vsat=vsat, r_out=r_out, t_d=t_fix / math.log(2),
                c_in=2 * fig["c_diff"], c_clk=fig["e_clk"] / fig["vdd"] ** 2, c_sw=c_sw,
                trim_step=fig["trim_step"])


def comp_va(p: comp.CompParams | None = None, fig: dict | None = None, invert: bool = False) -> str:
    """Verilog-A text of the comparator (module = the cell's name, pins of its SPICE subckt).
    invert=True swaps the outputs (a planted fault for the proof)."""
    p = p or comp.design()
    fig = fig or comp_figures(p)
    k = comp_timing(fig)
    name = comp.cell_name(p)
    pins = subckt_pins(comp.spice(p), name)
    nb = p.trim_bits
    code = " + ".join(f"{2 ** i} * ({_thr(f'TP{i}')} - {_thr(f'TN{i}')})" for i in range(nb))
    sgn = "-" if invert else "+"
    return _module_head(name, pins, ["x", "o", "z", "pc"]) + f"""
    // {name}: behavioural model of the transistor-level cell (ixla.blocks.adc.comparator),
    // written by ixla.blocks.adc.va; figures at {fig['corner']} (comp_benches decks, typical corner;
    // tau_in and the trim step from {fig['record']}):
    //   t_out(1/4 LSB) {fig['t_out_q'] * 1e12:.1f} ps, output rise {fig['t_rise'] * 1e12:.1f} ps into {fig['cload'] * 1e15:g} fF,
    //   E_conv {fig['e_conv'] * 1e15:.1f} fJ, E_clk {fig['e_clk'] * 1e15:.2f} fJ, C_in,diff {fig['c_diff'] * 1e15:.2f} fF.
    // Regenerate: make adc-comp-va.  See docs/adc_va.md.
    // OUTP = 1 when vd = (VIP - VIN) - (VRP - VRN) - offset - trim_step * code > 0 at the rising
    // CLK edge; code = sum 2^k (TP<k> - TN<k>).  The outputs hold until the next decision.
    parameter real tau = {k['tau']:.6e} from (0:inf);       // s, latch regeneration (decision time slope)
    parameter real kseed = {k['kseed']:.6e} from (0:inf);   // latch seed per volt of vd
    parameter real xs = {XS:g} from (0:inf);                 // largest seed (vd beyond xs / kseed)
    parameter real xth = {XTH:g} from (0:inf);               // latch level that sets the SR state
    parameter real t_d = {k['t_d']:.6e} from (0:inf);       // s, inertial delay (fixed part of t_out) / ln 2
    parameter real r_out = {k['r_out']:.6e} from (0:inf);   // ohm, output driver
    parameter real c_in = {k['c_in']:.6e} from [0:inf);     // F, VIP, VIN, VRP, VRN each to VSS
    parameter real c_clk = {k['c_clk']:.6e} from [0:inf);   // F, CLK to VSS (clock energy)
    parameter real c_sw = {k['c_sw']:.6e} from [0:inf);     // F, switched per clock cycle from VDD (CV^2 f)
    parameter real offset = 0;                               // V, input-referred offset at code 0
    parameter real trim_step = {k['trim_step']:.6e};        // V per trim code (threshold up for TP)
    parameter real vs = {VS:g} from (0:inf);                 // V, width of the logic thresholds
    real vh, s, code, vd, x0, drive, u, w;

    analog begin
        vh = V(VDD, VSS) / 2;
        s = {_thr('CLK')};
        code = {code};
        vd = V(VIP, VIN) - V(VRP, VRN) - offset - trim_step * code;
        x0 = xs * tanh(kseed * vd / xs);
        // latch: tracks the seed while CLK is low, regenerates while CLK is high
        I(x) <+ ddt({CN:g} * V(x));
        I(x) <+ (1 - s) * {CN:g} / {T_TRK:g} * (V(x) - x0);
        I(x) <+ -s * {CN:g} / tau * (2 * tanh(V(x)) - V(x));
        // SR state: set by the latch beyond +-xth, held (bistable) otherwise
        drive = 0.5 * (tanh((V(x) - xth) / {WTH:g}) - tanh((-V(x) - xth) / {WTH:g}));
        I(o) <+ ddt({CN:g} * V(o));
        I(o) <+ -{CN:g} / {T_SET:g} * (drive + tanh(2 * V(o)) - V(o));
        // inertial delay of the buffers and the output gates
        u = 0.5 * (1 + tanh({GAMMA:g} * V(o)));
        I(z) <+ ddt({CN:g} * V(z));
        I(z) <+ {CN:g} / t_d * (V(z) - u);
        w = 0.5 * (1 {sgn} tanh((V(z) - 0.5) / 0.02));
        // full-swing outputs from the rails
        I(VDD, OUTP) <+ w / r_out * V(VDD, OUTP);
        I(OUTP, VSS) <+ (1 - w) / r_out * V(OUTP, VSS);
        I(VDD, OUTN) <+ (1 - w) / r_out * V(VDD, OUTN);
        I(OUTN, VSS) <+ w / r_out * V(OUTN, VSS);
        // supply: c_sw precharged from VDD while CLK is low, discharged while it is high
        I(VDD, pc) <+ (1 - s) * c_sw / {T_TRK:g} * V(VDD, pc);
        I(pc, VSS) <+ s * c_sw / {T_TRK:g} * V(pc, VSS);
        I(pc, VSS) <+ ddt(c_sw * V(pc, VSS));
        // input and clock capacitance
        I(VIP, VSS) <+ ddt(c_in * V(VIP, VSS));
        I(VIN, VSS) <+ ddt(c_in * V(VIN, VSS));
        I(VRP, VSS) <+ ddt(c_in * V(VRP, VSS));
        I(VRN, VSS) <+ ddt(c_in * V(VRN, VSS));
        I(CLK, VSS) <+ ddt(c_clk * V(CLK, VSS));
    end
endmodule
"""


# ================================================================ ladder
@lru_cache(maxsize=8)
def rsil_card(corner: str = "res_typ", kind: str = "rsil") -> dict:
    """The kit's resistor card as its SPICE subckt evaluates it: the corner's sheet resistance
    (cornerRES.lib), the subckt's effective width and head resistance (resistors_mod.lib
    `.subckt <kind>`: weff = w + dw, rz = rzspec / w per head) and the r3_cmc model's width
    offset xw and temperature coefficients."""
    d = ngspice_dir() / "models"
    lib = (d / "cornerRES.lib").read_text(errors="replace")
    m = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}", lib, re.M | re.S | re.I)
    if not m:
        raise KitError(f"corner {corner} not in cornerRES.lib")
    rsh = re.search(rf"rsh_{kind}\s*=\s*([-\d.eE+]+)", m.group(1))
    mod = (d / "resistors_mod.lib").read_text(errors="replace")
    i = mod.find(f".subckt {kind} ")
    if rsh is None or i < 0:
        raise KitError(f"no {kind} in the kit's resistor models")
    sub = mod[i:mod.index(".ends", i)]

    def num(pat, text=sub):
        mm = re.search(pat, text, re.M | re.I)
        if not mm:
            raise KitError(f"{kind} card: no {pat}")
        return float(mm.group(1))
    dw = num(r"weff\s*=\s*w\s*\+\s*([-\d.eE+]+)")
    rzspec = num(r"rzspec\s*=\s*([-\d.eE+]+)")
    j = sub.lower().find(f".model rmod_{kind}")
    if j < 0:
        raise KitError(f"{kind} card: no .model rmod_{kind} in its subckt")
    card = sub[j:]
    out = dict(corner=corner, rsh=float(rsh.group(1)), dw=dw, rzspec=rzspec,
               xw=num(r"^\+\s*xw\s*=\s*([-\d.eE+]+)", card) * 1e-6,
               tc1=num(r"^\+\s*tc1\s*=\s*([-\d.eE+]+)", card), tc2=num(r"^\+\s*tc2\s*=\s*([-\d.eE+]+)", card))
    return out


def ladder_segment(b: int, corner: str = "res_typ") -> dict:
    """Resistance of one ladder segment as the SPICE netlist's kit subckt gives it:
    R = rsh * l / (w + dw + xw) + 2 * rzspec / w (body and two heads)."""
    p = L.design_params(b)
    w, l = L.geometry(p["kind"], p["r_seg"], p["l"], p["pitch_um"])
    c = rsil_card(corner, p["kind"])
    r = c["rsh"] * l * 1e-6 / (w * 1e-6 + c["dw"] + c["xw"]) + 2 * c["rzspec"] / (w * 1e-6)
    return dict(r=r, w=w, l=l, **c)


def ladder_va(b: int, corner: str = "res_typ", seg_scale: dict | None = None) -> str:
    """Verilog-A text of adc_ladder_b<B>_*: 2^B resistors vrn - t1 - ... - vrp.  seg_scale
    {segment number (1-based): factor} mis-sizes segments (a planted fault for the proof)."""
    p = L.design_params(b)
    name = L.ladder_name(**p)
    pins = subckt_pins(L.spice_text(**p), name)
    seg = ladder_segment(b, corner)
    n = 2 ** b
    lines = []
    for s, lo, hi, _ in L.segments(b, p["n_dummy"]):
        if s.startswith("S"):
            f = (seg_scale or {}).get(int(s[1:]), 1)
            rr = "r" if f == 1 else f"({f:g} * r)"
            lines.append(f"        I({lo}, {hi}) <+ V({lo}, {hi}) / {rr};")
    return _module_head(name, pins, []) + f"""
    // {name}: the reference ladder (ixla.blocks.adc.ladder) as {n} resistors between its taps,
    // written by ixla.blocks.adc.va.  Segment: kit {p['kind']} w={seg['w']:g}u l={seg['l']:g}u at {corner}:
    // R = rsh l / (w + dw + xw) + 2 rzspec / w = {seg['rsh']:g} * {seg['l']:g} / {(seg['w'] * 1e-6 + seg['dw'] + seg['xw']) * 1e6:g} + 2 * {seg['rzspec'] * 1e6:g} / {seg['w']:g}
    // = {seg['r']:.6g} ohm (the kit's r3_cmc card as the SPICE netlist instantiates it).  The {p['n_dummy']}
    // dummy segment(s) per end (both terminals on one node) carry no current and are left out;
    // vss (the resistors' substrate) is a pin only.  Regenerate: make adc-ladder-va.  docs/adc_va.md.
    parameter real r_seg = {seg['r']:.8e} from (0:inf);   // ohm at tnom
    parameter real tc1 = {seg['tc1']:.6e};                 // 1/K
    parameter real tc2 = {seg['tc2']:.6e};                 // 1/K^2
    parameter real tnom = 27;                              // degC
    real r, dt;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        r = r_seg * (1 + tc1 * dt + tc2 * dt * dt);
{chr(10).join(lines)}
    end
endmodule
"""


# ================================================================ gates and encoder
def _minterms(spec_logic, inputs: list[str], out: str, var) -> str:
    """Smooth form of a truth table: the sum of its minterms over levels 0..1 (exact at 0/1)."""
    terms = []
    for bits in product((0, 1), repeat=len(inputs)):
        if spec_logic(dict(zip(inputs, bits)))[out]:
            terms.append(" * ".join(var(a) if b else f"(1 - {var(a)})" for a, b in zip(inputs, bits)) or "1")
    return " + ".join(terms) if terms else "0"


def _driver(out: str, lvl: str, vdd: str = "vdd", vss: str = "vss") -> str:
    return (f"        I({vdd}, {out}) <+ {lvl} / r_up * V({vdd}, {out});\n"
            f"        I({out}, {vss}) <+ (1 - {lvl}) / r_dn * V({out}, {vss});\n")


def _delay(node: str, value: str, lvl: str) -> str:
    """Inertial delay: node follows value (0..1) with time constant t_d; lvl = its threshold."""
    return (f"        I({node}) <+ ddt({CN:g} * V({node}));\n"
            f"        I({node}) <+ {CN:g} / t_d * (V({node}) - ({value}));\n"
            f"        {lvl} = 0.5 * (1 + tanh((V({node}) - 0.5) / 0.02));\n")


def _register(tag: str, d: str, clk: str) -> str:
    """Master (transparent while clk is low) and slave (while high) as track/hold nodes with a
    weak keeper that restores 0/1 while holding."""
    m, sl = f"m_{tag}", f"s_{tag}"
    keep = lambda n: f"0.5 * (1 + tanh((V({n}) - 0.5) / 0.1))"
    return (f"        I({m}) <+ ddt({CN:g} * V({m})) + (1 - {clk}) * {CN:g} / t_trk * (V({m}) - ({d}))"
            f" + {CN:g} / t_keep * (V({m}) - {keep(m)});\n"
            f"        I({sl}) <+ ddt({CN:g} * V({sl})) + {clk} * {CN:g} / t_trk * (V({sl}) - V({m}))"
            f" + {CN:g} / t_keep * (V({sl}) - {keep(sl)});\n")


def _timing_params(tm: dict, note: str) -> str:
    r_up = tm["t_rise"] / (2.2 * tm["cload"])
    r_dn = tm["t_fall"] / (2.2 * tm["cload"])
    rc = math.log(2) * (r_up + r_dn) / 2 * tm["cload"]
    t_d = max(tm["tpd"] - rc, 2e-12) / math.log(2)
    return (f"    // timing {note}: tpd {tm['tpd'] * 1e12:.1f} ps, rise {tm['t_rise'] * 1e12:.1f} ps, fall "
            f"{tm['t_fall'] * 1e12:.1f} ps (10-90 %) into {tm['cload'] * 1e15:g} fF\n"
            f"    parameter real t_d = {t_d:.6e} from (0:inf);     // s, inertial delay / ln 2\n"
            f"    parameter real r_up = {r_up:.6e} from (0:inf);   // ohm, output pull-up\n"
            f"    parameter real r_dn = {r_dn:.6e} from (0:inf);   // ohm, output pull-down\n"
            f"    parameter real vs = {VS:g} from (0:inf);         // V, width of the thresholds at VDD/2\n"
            f"    parameter real t_trk = 2e-12 from (0:inf);       // s, register tracking\n"
            f"    parameter real t_keep = 1e-10 from (0:inf);      // s, register keeper\n")


def gate_va(spec: G.Spec, tmpl, timing: dict, invert: bool = False) -> str:
    """Verilog-A text of one gate cell: the spec's truth table at VDD/2 (the flip-flop as a
    master-slave register on the clock's rising edge), inertial delay, output driver.
    invert=True complements the output (a planted fault)."""
    name = G.cell_name(spec, tmpl)
    spice = G._renamed(G.spice_text(spec), spec.name, name)
    pins = subckt_pins(spice, name)
    vdd, vss = "vdd", "vss"
    if not {vdd, vss} <= set(pins):
        raise ValueError(f"{name}: no vdd/vss pins in {pins}")
    body = "".join(f"        l_{a} = {_thr(a, vss)};\n" for a in spec.inputs)
    out = spec.outputs[0]
    internal = ["z_" + out]
    if spec.logic is not None:
        f = _minterms(spec.logic, spec.inputs, out, lambda a: f"l_{a}")
    else:                                            # the flip-flop
        body += _register(out, "l_d", "l_clk")
        internal += [f"m_{out}", f"s_{out}"]
        f = f"V(s_{out})"
    if invert:
        f = f"1 - ({f})"
    body += _delay(f"z_{out}", f, "w")
    body += _driver(out, "w", vdd, vss)
    reals = ", ".join(["vh", "w"] + [f"l_{a}" for a in spec.inputs])
    return _module_head(name, pins, internal) + f"""
    // {name}: {spec.doc} (ixla.blocks.adc.gates) as logic at VDD/2, written by ixla.blocks.adc.va.
    // Regenerate: make adc-gates-va.  See docs/adc_va.md.
{_timing_params(timing, 'measured on the transistor-level cell at the typical corner (benches/tran_adc_gates_va.cir)')}    real {reals};

    analog begin
        vh = V({vdd}, {vss}) / 2;
{body}    end
endmodule
"""


def enc_va(b: int, timing: dict) -> str:
    """Verilog-A text of adc_enc_b<B>: the gate netlist's logic (encoder.netlist) evaluated at
    VDD/2 levels, one register per output bit on the clock's rising edge."""
    name = E.cell_name(b)
    pins = subckt_pins(E.spice_text(b), name)
    specs = E.cell_specs()
    var = lambda net: f"n_{net}"
    nets, lines, regs = [], [], {}
    for k in range(1, 2 ** b):
        nets.append(var(f"t{k}"))
        lines.append(f"        {var(f't{k}')} = {_thr(f't{k}', 'vss')};")
    for it in E.netlist(b):
        sp = specs[it.kind]
        if it.kind == "dff":
            regs[it.conn["q"]] = it.conn["d"]
            continue
        if it.kind == "clkbuf":
            continue
        out = sp.outputs[0]
        f = _minterms(sp.logic, sp.inputs, out, lambda a: var(it.conn[a]))
        nets.append(var(it.conn[out]))
        lines.append(f"        {var(it.conn[out])} = {f};")
    body = "\n".join(lines) + "\n"
    internal = []
    for j in range(b):
        q = f"d{j}"
        body += _register(q, var(regs[q]), "l_clk") + _delay(f"z_{q}", f"V(s_{q})", "w") + _driver(q, "w")
        internal += [f"m_{q}", f"s_{q}", f"z_{q}"]
    return _module_head(name, pins, internal) + f"""
    // {name}: thermometer -> Gray -> binary encoder (ixla.blocks.adc.encoder), its gate netlist as
    // logic at VDD/2 and one register per output bit (rising clk edge, one clock of latency),
    // written by ixla.blocks.adc.va.  Regenerate: make adc-enc-va.  See docs/adc_va.md.
{_timing_params(timing, 'clock to d<j>: clock buffer + flip-flop as measured on the gate cells')}    real vh, w, l_clk;
    real {', '.join(nets)};

    analog begin
        vh = V(vdd, vss) / 2;
        l_clk = {_thr('clk', 'vss')};
{body}    end
endmodule
"""


# ---------------------------------------------------------------- gate timing (transistor level)
def gate_timing(workdir: Path | None = None) -> dict:
    """Per gate cell {tpd, t_rise, t_fall, cload} at the typical corner from the transistor-level
    run of the gate bench (va_check.gate_run); the encoder's clock-to-output is the clock
    buffer's delay plus the flip-flop's."""
    from ixla.blocks.adc import va_check
    r = va_check.gate_run("spice", workdir=workdir)
    out = {}
    for name, g in r["cells"].items():
        out[name] = dict(tpd=g["tpd"], t_rise=g["t_rise"], t_fall=g["t_fall"], cload=r["cload"])
    specs, tmpl = G.library()
    nm = {s.name.split("_")[1]: G.cell_name(s, tmpl) for s in specs}
    ff, ck = out[nm["dff"]], out[nm["clkbuf"]]
    out["enc"] = dict(ff, tpd=ff["tpd"] + ck["tpd"])
    return out


# ================================================================ writer
def _write(text: str, va: Path, do_compile: bool) -> Path:
    try:
        va.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(va, text)
    except OSError as e:
        raise SimError(f"cannot write {va}: {e.strerror or e}") from None
    if do_compile:
        compile_va(va)
    return va


def write(family: str, b: int | None = None, outdir: Path | None = None, do_compile: bool = True) -> list[Path]:
    """Write (and compile) the .va of one family's cell(s) into <outdir or build/cells>/<cell>/:
    comp, ladder (b), gates (every library cell), enc (b)."""
    root = Path(outdir or CELLS)
    if family == "comp":
        p = comp.design()
        n = comp.cell_name(p)
        return [_write(comp_va(p), root / n / f"{n}.va", do_compile)]
    if family == "ladder":
        p = L.design_params(L.check_b(b))
        n = L.ladder_name(**p)
        return [_write(ladder_va(b), root / n / f"{n}.va", do_compile)]
    if family == "gates":
        tm = gate_timing()
        specs, tmpl = G.library()
        out = []
        for s in specs:
            n = G.cell_name(s, tmpl)
            out.append(_write(gate_va(s, tmpl, tm[n]), root / n / f"{n}.va", do_compile))
        return out
    if family == "enc":
        n = E.cell_name(E.check_b(b))
        return [_write(enc_va(b, gate_timing()["enc"]), root / n / f"{n}.va", do_compile)]
    raise ValueError(f"family must be comp, ladder, gates or enc, got {family!r}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.adc.va",
                                 description="write (and compile) the Verilog-A view of ADC leaf cells")
    ap.add_argument("family", choices=("comp", "ladder", "gates", "enc"))
    ap.add_argument("b", nargs="*", type=int, help="resolution(s) for ladder / enc (default 4 5 6)")
    ap.add_argument("--outdir", default=None)
    ap.add_argument("--no-compile", action="store_true")
    a = ap.parse_args(argv)
    bs = (a.b or [4, 5, 6]) if a.family in ("ladder", "enc") else [None]
    for b in bs:
        for f in write(a.family, b, Path(a.outdir) if a.outdir else None, not a.no_compile):
            print(f)
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.adc.va", main))
