"""Verilog-A views of the flash ADC's digital leaf cells (docs/adc_va.md): the encoder gate cells
adc_<gate>_* (ixla.blocks.adc.gates) and the encoders adc_enc_b<B> (ixla.blocks.adc.encoder) as
logic at VDD/2 with an inertial delay and an output driver; the flip-flop and the encoder's output
registers as master-slave track/hold nodes.  The timing is measured on the transistor-level gate
cells at the typical corner (gate_run: benches/tran_adc_gates_va.cir, the bench the proof uses).

    python -m ixla.blocks.adc.va_logic gates [--outdir D] [--no-compile]     (make adc-gates-va)
    python -m ixla.blocks.adc.va_logic enc [B ...] [--outdir D] [--no-compile] (make adc-enc-va)
"""
from __future__ import annotations

import math
import sys
from itertools import product
from pathlib import Path

import numpy as np
import yaml

from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.blocks.adc.va import CELLS, CN, VS, WORK, bench_tag, cli, cross, module_head, net_file, subckt_pins, thr, write_va
from ixla.sim.ngspice import run_bench

TYP = dict(corner="mos_tt", temp=27.0, vdd=1.2)
# the load on every gate output: an encoder gate input, as the comparator's benches state it
LOAD = Path(__file__).with_name("comparator.yaml")


# ---------------------------------------------------------------- models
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


def gate_va(spec: G.Spec, tmpl, timing: dict) -> str:
    """Verilog-A text of one gate cell: the spec's truth table at VDD/2 (the flip-flop as a
    master-slave register on the clock's rising edge), inertial delay, output driver."""
    name = G.cell_name(spec, tmpl)
    spice = G._renamed(G.spice_text(spec), spec.name, name)
    pins = subckt_pins(spice, name)
    vdd, vss = "vdd", "vss"
    if not {vdd, vss} <= set(pins):
        raise ValueError(f"{name}: no vdd/vss pins in {pins}")
    body = "".join(f"        l_{a} = {thr(a, vss)};\n" for a in spec.inputs)
    out = spec.outputs[0]
    internal = ["z_" + out]
    if spec.logic is not None:
        f = _minterms(spec.logic, spec.inputs, out, lambda a: f"l_{a}")
    else:                                            # the flip-flop
        body += _register(out, "l_d", "l_clk")
        internal += [f"m_{out}", f"s_{out}"]
        f = f"V(s_{out})"
    body += _delay(f"z_{out}", f, "w")
    body += _driver(out, "w", vdd, vss)
    reals = ", ".join(["vh", "w"] + [f"l_{a}" for a in spec.inputs])
    return module_head(name, pins, internal) + f"""
    // {name}: {spec.doc} (ixla.blocks.adc.gates) as logic at VDD/2, written by ixla.blocks.adc.va_logic.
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
        lines.append(f"        {var(f't{k}')} = {thr(f't{k}', 'vss')};")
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
    return module_head(name, pins, internal) + f"""
    // {name}: thermometer -> Gray -> binary encoder (ixla.blocks.adc.encoder), its gate netlist as
    // logic at VDD/2 and one register per output bit (rising clk edge, one clock of latency),
    // written by ixla.blocks.adc.va_logic.  Regenerate: make adc-enc-va.  See docs/adc_va.md.
{_timing_params(timing, 'clock to d<j>: clock buffer + flip-flop as measured on the gate cells')}    real vh, w, l_clk;
    real {', '.join(nets)};

    analog begin
        vh = V(vdd, vss) / 2;
        l_clk = {thr('clk', 'vss')};
{body}    end
endmodule
"""


# ---------------------------------------------------------------- gate timing (transistor level)

def gate_timing(run: dict | None = None, workdir: Path | None = None) -> dict:
    """Per gate cell {tpd, t_rise, t_fall, cload} at the typical corner from the transistor-level
    run of the gate bench (gate_run("spice"), or the one given); "enc": the encoder's clock to
    output, the clock buffer's delay plus the flip-flop's."""
    r = run or gate_run("spice", workdir=workdir)
    out = {}
    for name, g in r["cells"].items():
        out[name] = dict(tpd=g["tpd"], t_rise=g["t_rise"], t_fall=g["t_fall"], cload=r["cload"])
    specs, tmpl = G.library()
    nm = {s.name.split("_")[1]: G.cell_name(s, tmpl) for s in specs}
    ff, ck = out[nm["dff"]], out[nm["clkbuf"]]
    out["enc"] = dict(ff, tpd=ff["tpd"] + ck["tpd"])
    return out


# ---------------------------------------------------------------- gate bench (transistor level or model)
T_STEP = 1e-9
N_STEP = 16
T_EDGE = 0.2e-9
T_R = 40e-12
FF_SEQ = (0, 1, 1, 0, 1, 0, 0, 1)


def _steps(n_in: int) -> list[int]:
    up = list(range(2 ** n_in))
    seq = up + up[-2:0:-1]
    return [seq[i % len(seq)] for i in range(N_STEP)]


def _gate_stimulus(spec: G.Spec, k: int, vdd: float) -> tuple[list[str], dict, list]:
    """Sources for cell k's inputs (net names c<k>_<pin>) and the expected output per step:
    (source lines, {pin: levels per step}, [(step, expected) ...])."""
    if spec.logic is None:                       # flip-flop: d per clock cycle, clk 2 steps
        d = [FF_SEQ[j // 2] for j in range(N_STEP)]
        levels = {"d": d}
        clk = (f"Vc{k}_clk c{k}_clk 0 pulse(0 {vdd} {T_STEP:g} {T_R:g} {T_R:g} {T_STEP - T_R:g} {2 * T_STEP:g})")
        expect = [(2 * j + 2, FF_SEQ[j]) for j in range(N_STEP // 2 - 1)]
        src = [clk]
    else:
        seq = _steps(len(spec.inputs))
        levels = {a: [(v >> (len(spec.inputs) - 1 - i)) & 1 for v in seq] for i, a in enumerate(spec.inputs)}
        expect = [(j, spec.logic({a: levels[a][j] for a in spec.inputs})[spec.outputs[0]]) for j in range(N_STEP)]
        src = []
    for a, lv in levels.items():
        pts = [f"0 {lv[0] * vdd:g}"]
        for j in range(1, N_STEP):
            if lv[j] != lv[j - 1]:
                t0 = j * T_STEP + T_EDGE
                pts += [f"{t0:.6g} {lv[j - 1] * vdd:g}", f"{t0 + T_R:.6g} {lv[j] * vdd:g}"]
        src.append(f"Vc{k}_{a} c{k}_{a} 0 pwl({' '.join(pts)})")
    return src, levels, expect


def gate_run(view: str, osdi: dict | None = None, workdir: Path | None = None) -> dict:
    """Every library gate cell in one tran_adc_gates_va.cir run (view 'spice' or 'va' with
    osdi = {cell: .osdi}).  Per cell: measured output level per checked step against its truth
    table, mean delay (50 % to 50 % from the causing input / clock edge) and mean 10-90 % rise and
    fall times."""
    specs, tmpl = G.library()
    vdd, cload = TYP["vdd"], float(yaml.safe_load(LOAD.read_text())["bench"]["cload"])
    inc, pre, lines, loads, srcs, vecs, meta = [], [], [], [], [], [], {}
    if view == "spice":
        text = "".join(G._renamed(G.spice_text(s), s.name, G.cell_name(s, tmpl)) for s in specs)
        inc.append(f".include {net_file(text, Path(workdir or WORK) / 'net', 'adc_gates').resolve()}")
    for k, s in enumerate(specs):
        cell = G.cell_name(s, tmpl)
        nets = " ".join(f"c{k}_{p}" if p not in ("vdd", "vss") else p for p in s.ports)
        if view == "spice":
            lines.append(f"Xc{k} {nets} {cell}")
        else:
            inc.append(f".model {cell}_va {cell}")
            pre.append(f"pre_osdi {Path(osdi[cell]).resolve()}")
            lines.append(f"Nc{k} {nets} {cell}_va")
        src, levels, expect = _gate_stimulus(s, k, vdd)
        srcs += src
        out = f"c{k}_{s.outputs[0]}"
        loads.append(f"Cl{k} {out} 0 {cload:g}")
        vecs += [f"v(c{k}_{a})" for a in s.inputs] + [f"v({out})"]
        meta[cell] = (s, k, levels, expect)
    sim = run_bench("tran_adc_gates_va.cir", bench_tag("gates", view), dut_include="\n".join(inc), pre="\n".join(pre),
                    corner=TYP["corner"], temp=TYP["temp"], vdd=vdd, tr=f"{T_R:g}", cload=f"{cload:g}",
                    sources="\n".join(srcs), dut_lines="\n".join(lines), loads="\n".join(loads),
                    tstop=f"{N_STEP * T_STEP:g}", tstep="2p", vec_names=" ".join(vecs))
    d = sim.data("gates")
    t = d["time"]
    cells = {}
    for cell, (s, k, levels, expect) in meta.items():
        y = d[f"v(c{k}_{s.outputs[0]})"]
        got = [(j, int(np.interp((j + 0.95) * T_STEP, t, y) > vdd / 2)) for j, _ in expect]
        dl, tr_, tf_ = [], [], []
        for j in range(1, N_STEP):
            if s.logic is None:
                if j % 2 == 0:
                    continue
                te = j * T_STEP + T_R / 2                     # clock rising edge
            else:
                if all(levels[a][j] == levels[a][j - 1] for a in s.inputs):
                    continue
                te = j * T_STEP + T_EDGE + T_R / 2
            t50 = cross(t, y, vdd / 2, te, te + 0.8 * T_STEP)
            if t50 is None:
                continue
            dl.append(t50 - te)
            rising = np.interp(t50 + 50e-12, t, y) > vdd / 2
            a10 = cross(t, y, 0.1 * vdd, te, te + 0.8 * T_STEP, rising)
            a90 = cross(t, y, 0.9 * vdd, te, te + 0.8 * T_STEP, rising)
            if a10 and a90:
                (tr_ if rising else tf_).append(abs(a90 - a10))
        cells[cell] = dict(expected=[e for _, e in expect], measured=[g for _, g in got],
                           tpd=float(np.mean(dl)) if dl else float("nan"),
                           t_rise=float(np.mean(tr_)) if tr_ else float("nan"),
                           t_fall=float(np.mean(tf_)) if tf_ else float("nan"), edges=len(dl))
    return dict(cells=cells, cload=cload)


def write_gates(root: Path = CELLS, do_compile: bool = True) -> list[Path]:
    """build/cells/<cell>/<cell>.va (and .osdi) of every library gate cell."""
    tm = gate_timing()
    specs, tmpl = G.library()
    return [write_va(gate_va(s, tmpl, tm[G.cell_name(s, tmpl)]),
                     Path(root) / G.cell_name(s, tmpl) / f"{G.cell_name(s, tmpl)}.va", do_compile) for s in specs]


def write_enc(b: int, root: Path = CELLS, do_compile: bool = True) -> list[Path]:
    """build/cells/<cell>/<cell>.va (and .osdi) of the B-bit encoder."""
    n = E.cell_name(E.check_b(b))
    return [write_va(enc_va(b, gate_timing()["enc"]), Path(root) / n / f"{n}.va", do_compile)]


def main(argv=None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if not a or a[0] not in ("gates", "enc"):
        raise ValueError("usage: python -m ixla.blocks.adc.va_logic gates|enc [B ...] [--outdir D] [--no-compile]")
    prog = f"python -m ixla.blocks.adc.va_logic {a[0]}"
    if a[0] == "gates":
        return cli(prog, "write the gate cells' Verilog-A views", {None: write_gates}, a[1:])
    return cli(prog, "write the encoders' Verilog-A views", {"b": write_enc}, a[1:])


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.adc.va_logic", main))
