"""Verilog-A view of the flash-ADC comparator adc_comp_* (docs/adc_va.md): a clocked behavioural
comparator with the transistor-level cell's pins, written from its measured figures at the typical
corner (comp_figures) and compiled by openvaf.

    python -m ixla.blocks.adc.va_comp [--outdir D] [--no-compile]     (make adc-comp-va)
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import yaml

from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc.va import CELLS, CN, VS, cli, module_head, subckt_pins, thr, write_va
from ixla.kit import KitError
from ixla.sim.ngspice import SimError

RECORD = Path(__file__).with_name("converter.yaml")     # comp_record: the comparator's figures


def comp_figures(p: comp.CompParams | None = None, workers: int = 2) -> dict:
    """The comparator's measured figures at the typical corner (comp_benches.TYP): from the
    converter.yaml record (comp_record: the decision-time slope tau_in and the trim step) and
    from comp_benches' own typical-corner decks, the same decks (text and tag) the short and long
    forms run, reused when they ran already: the ±1/4 LSB functional deck (output time t_out at
    ±1/4 LSB as decision_reduce reads it, the outputs' 10-90 % rise time into CLOAD, supply and
    clock energy per conversion) and the input-capacitance deck at VRP - VRN = 0."""
    import numpy as np

    from ixla.blocks.adc import comp_benches as CB
    p = p or comp.design()
    rec = yaml.safe_load(RECORD.read_text())["comp_record"]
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


def comp_va(p: comp.CompParams | None = None, fig: dict | None = None) -> str:
    """Verilog-A text of the comparator (module = the cell's name, pins of its SPICE subckt)."""
    p = p or comp.design()
    fig = fig or comp_figures(p)
    k = comp_timing(fig)
    name = comp.cell_name(p)
    pins = subckt_pins(comp.spice(p), name)
    nb = p.trim_bits
    code = " + ".join(f"{2 ** i} * ({thr(f'TP{i}')} - {thr(f'TN{i}')})" for i in range(nb))
    return module_head(name, pins, ["x", "o", "z", "pc"]) + f"""
    // {name}: behavioural model of the transistor-level cell (ixla.blocks.adc.comparator),
    // written by ixla.blocks.adc.va_comp; figures at {fig['corner']} (comp_benches decks, typical corner;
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
        s = {thr('CLK')};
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
        w = 0.5 * (1 + tanh((V(z) - 0.5) / 0.02));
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



def write(root: Path = CELLS, do_compile: bool = True) -> list[Path]:
    """build/cells/<cell>/<cell>.va (and .osdi) of the design's comparator."""
    p = comp.design()
    n = comp.cell_name(p)
    return [write_va(comp_va(p), Path(root) / n / f"{n}.va", do_compile)]


def main(argv=None) -> int:
    return cli("python -m ixla.blocks.adc.va_comp", "write the comparator's Verilog-A view", {None: write}, argv)


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.adc.va_comp", main))
