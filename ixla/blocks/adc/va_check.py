"""Proof of the ADC leaf cells' Verilog-A views (ixla.blocks.adc.va): the compiled model against
the transistor-level cell in ngspice, the same small bench for both, at the typical corner.

  ladder      benches/op_adc_ladder_va.cir: every tap with the references behind the drivers'
              resistance (limit 0.1 % of the transistor-level tap) and the DC resistance
              between vrp and vrn (limit 1 %).
  comparator  benches/tran_adc_comp_va.cir: decisions at +-1, 2, 3 LSB (B = 6) about three
              thresholds (VRP - VRN = 0, +0.25 V, -0.484 V: the middle, a quarter and the bottom
              slice) must all agree; the output time t_out (CLK 50 % to OUTP = OUTN) within
              T_OUT_TOL of the cell's; energy per conversion and differential input capacitance
              reported (and bounded: E_TOL, CIN_TOL); the trim pins: at code +31 / -31 every
              one of those inputs about the middle threshold decides 0 / 1 on both.
  gates       benches/tran_adc_gates_va.cir: every gate cell's truth table (the flip-flop's
              registered sequence) read at the end of each step; delays and transition times
              reported.
  encoder     benches/tran_adc_enc_va.cir: every code and its single and double bubbles
              (digital_benches.patterns), registered codes of the model equal the cell's.

    python -m ixla.blocks.adc.va_check ladder|comp|gates|enc [B ...] [--report FILE]

Without --osdi the models are written and compiled afresh into build/sim/adc_va_check/model/
(build/cells is left alone).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from ixla.blocks.adc import comp_benches as CB
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import digital_benches as DB
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.blocks.adc import ladder as L
from ixla.blocks.adc.va import WORK, bench_tag, cross, dut_params, net_file, write_va
from ixla.blocks.adc.va_comp import comp_va
from ixla.blocks.adc.va_ladder import ladder_va
from ixla.blocks.adc.va_logic import TYP, enc_va, gate_run, gate_timing, gate_va
from ixla.sim.ngspice import run_bench, write_atomic

TAP_TOL = 1e-3          # relative, every ladder tap
R_TOL = 1e-2            # relative, ladder DC resistance
T_OUT_TOL = 0.15        # relative, comparator output time
E_TOL = 0.15            # relative, comparator energy per conversion
CIN_TOL = 0.15          # relative, comparator differential input capacitance
COMP_LSB = (1, 2, 3)    # input offsets from the threshold (LSB, B = 6)
COMP_VRD = (0.0, 0.25, -0.484)


def model(text: str, cell: str, where: Path | None = None) -> Path:
    """Write a model text as <where>/<cell>/<cell>.va (atomically) and compile it; returns the .osdi."""
    va = Path(where or WORK / "model") / cell / f"{cell}.va"
    return write_va(text, va).with_suffix(".osdi")


# ================================================================ ladder
def ladder_run(b: int, view: str, osdi: Path | None = None, reslib: str = "res_typ", temp: float = 27.0) -> dict:
    p = L.design_params(b)
    d = L.design()
    cell = L.ladder_name(**p)
    net = net_file(L.spice_text(**p), WORK / "net", cell) if view == "spice" else None
    ports = L.ports(b)
    taps = [x for x in ports if x.startswith("t")]
    dut = dut_params(view, cell, " ".join(ports), net, osdi)
    rnets = " ".join("r_p" if x == "vrp" else "0" if x in ("vrn", "vss") else f"r_{x}" for x in ports)
    dut["dut_line_r"] = dut_params(view, cell, rnets, net, osdi, inst="r")["dut_line"]
    sim = run_bench("op_adc_ladder_va.cir", bench_tag("ladder", b, view, reslib, temp), reslib=reslib, temp=temp,
                    vrp=d["references"]["vrp"], vrn=d["references"]["vrn"], rdrv=d["r_drv"],
                    vec_names=" ".join(f"v({t})" for t in taps), **dut)
    x = sim.data("lad")
    return dict(taps=np.array([float(x[f"v({t})"][0]) for t in taps]), iref=float(x["iref"][0]),
                rdc=float(x["rdc"][0]), vrp=float(x["v(vrp)"][0]), vrn=float(x["v(vrn)"][0]))


def ladder_check(b: int, osdi: Path | None = None, reslib: str = "res_typ", temp: float = 27.0) -> dict:
    """Model vs transistor-level ladder: max relative tap deviation and DC resistance.  osdi: a
    compiled model to check (--osdi); without it the model is written and compiled afresh."""
    if osdi is None:
        cell = L.ladder_name(**L.design_params(b))
        osdi = model(ladder_va(b, corner=reslib), cell, WORK / "model" / reslib)
    ref = ladder_run(b, "spice", reslib=reslib, temp=temp)
    va = ladder_run(b, "va", osdi, reslib=reslib, temp=temp)
    rel = np.abs(va["taps"] - ref["taps"]) / ref["taps"]
    dr = va["rdc"] / ref["rdc"] - 1
    return dict(b=b, reslib=reslib, temp=temp, max_tap_rel=float(rel.max()), worst_tap=int(rel.argmax()) + 1,
                rdc_ref=ref["rdc"], rdc_va=va["rdc"], rdc_rel=float(dr), iref_ref=ref["iref"], iref_va=va["iref"],
                ok=bool(rel.max() <= TAP_TOL and abs(dr) <= R_TOL))


def _md(head: list[str], rows: list[list[str]]) -> str:
    """A Markdown table."""
    return "".join("| " + " | ".join(r) + " |\n" for r in [head, ["---"] * len(head)] + rows)


def ladder_table(rs: list[dict]) -> str:
    rows = [[f"B={r['b']} ({r['reslib']}, {r['temp']:g} C)", f"{r['rdc_ref']:.4f}", f"{r['rdc_va']:.4f}",
             f"{r['rdc_rel'] * 100:+.4f} %", f"{r['max_tap_rel'] * 100:.5f} %", f"t{r['worst_tap']}",
             "PASS" if r["ok"] else "FAIL"] for r in rs]
    return (_md(["ladder", "R_DC netlist (ohm)", "R_DC model (ohm)", "dR", "max tap deviation", "at tap", "result"], rows)
            + f"\nlimits: every tap within {TAP_TOL * 100:g} %, R_DC within {R_TOL * 100:g} %\n")


# ================================================================ comparator
def comp_seq(vrd: float) -> list[float]:
    """A dummy decision, then +-1, 2, 3 LSB about the threshold vrd, alternating in sign (every
    decision toggles the outputs)."""
    q = CB.lsb()
    out = [vrd - COMP_LSB[-1] * q]
    for m in COMP_LSB:
        out += [vrd + m * q, vrd - m * q]
    return out


def comp_run(view: str, vids: list[float], vrd: float, osdi: Path | None = None, name: str = "dec",
             sin_amp: float = 0.0, sin_freq: float = 1e6, code: int = 0) -> dict:
    """The comparator in tran_adc_comp_va.cir with comp_benches' conditions (functional_calls'
    parameters).  Returns per period: input, decision, output time; energy per conversion."""
    p = comp.design()
    net = CB.write_netlist(p)
    _, _, prm = CB.functional_calls(net, p, CB.TYP, vids, vrd=vrd, sin_amp=sin_amp, sin_freq=sin_freq, code=code)
    nets = f"vip vin vrp vrn clk {prm['trim_nets']} outp outn vdd vss"
    keep = ("corner", "temp", "vdd", "vcm", "vrd", "rtap", "cload", "tclk", "tr", "vid_pwl", "sin_amp",
            "sin_freq", "trim_sources", "tstop", "tstep")
    sim = run_bench("tran_adc_comp_va.cir", bench_tag("comp", name, view, vrd, code), **{k: prm[k] for k in keep},
                    **dut_params(view, comp.cell_name(p), nets, net, osdi))
    d = sim.data("tran")
    T, vdd = prm["tclk"], CB.TYP[2]
    t, op, on = d["time"], d["v(outp)"], d["v(outn)"]
    rows = []
    for i, v in enumerate(vids):
        tc = cross(t, d["v(clk)"], vdd / 2, i * T + T / 4, (i + 1) * T, rising=True)
        to = cross(t, op - on, 0.0, tc, (i + 1) * T + T / 2)
        k = min(len(t) - 1, int(np.searchsorted(t, (i + 1) * T + T / 2 - 0.02e-9)))
        rows.append(dict(vid=v, bit=int(op[k] > vdd / 2), swing=float(abs(op[k] - on[k])),
                         t_out=(to - tc) if to else None))
    return dict(rows=rows, sim=sim, power=CB.power_reduce(sim, CB.TYP))


_REF: dict = {}         # the transistor-level comparator's runs in this process (a second model's check reuses them)


def _comp_ref(vids: list[float], vrd: float, **kw) -> dict:
    key = (tuple(vids), vrd, tuple(sorted(kw.items())))
    if key not in _REF:
        _REF[key] = comp_run("spice", vids, vrd, **kw)
    return _REF[key]


def comp_check(osdi: Path | None = None) -> dict:
    """Model vs transistor-level comparator (module docstring).  osdi: a compiled model to check
    (--osdi); without it the model is written and compiled afresh."""
    p = comp.design()
    if osdi is None:
        osdi = model(comp_va(p), comp.cell_name(p), WORK / "model")
    rows, energies = [], {}
    for vrd in COMP_VRD:
        vids = comp_seq(vrd)
        a, m = _comp_ref(vids, vrd), comp_run("va", vids, vrd, osdi)
        energies[vrd] = (a["power"]["e_conv"], m["power"]["e_conv"])
        for x, y in zip(a["rows"][1:], m["rows"][1:]):
            rows.append(dict(vrd=vrd, vid=x["vid"], lsb=round((x["vid"] - vrd) / CB.lsb()), bit_ref=x["bit"],
                             bit_va=y["bit"], t_ref=x["t_out"], t_va=y["t_out"], swing_va=y["swing"]))
    # input capacitance: comp_benches' cin deck conditions on both
    c_, cin = CB.conditions(), {}
    sine = dict(name="cin", sin_amp=0.05, sin_freq=c_["fs"] * CB.CIN_HARM / CB.CIN_CYC)
    for view in ("spice", "va"):
        vids = [0.0] * (CB.CIN_CYC + 2)
        r = _comp_ref(vids, 0.0, **sine) if view == "spice" else comp_run(view, vids, 0.0, osdi, **sine)
        cin[view] = CB.cin_reduce(r["sim"], CB.TYP, 0.0)["c_diff"]
    agree = all(r["bit_ref"] == r["bit_va"] == (1 if r["lsb"] > 0 else 0) for r in rows)
    dt = [abs(r["t_va"] - r["t_ref"]) / r["t_ref"] for r in rows if r["t_ref"] and r["t_va"]]
    t_ok = len(dt) == len(rows) and max(dt) <= T_OUT_TOL
    de = max(abs(v[1] / v[0] - 1) for v in energies.values())
    dc = cin["va"] / cin["spice"] - 1
    return dict(rows=rows, agree=agree, max_t_rel=max(dt) if dt else float("inf"), t_ok=t_ok,
                energy=energies, max_e_rel=de, cin=cin, cin_rel=dc,
                ok=bool(agree and t_ok and de <= E_TOL and abs(dc) <= CIN_TOL))


def comp_trim_check(osdi: Path | None = None, codes: tuple = (31, -31)) -> dict:
    """The trim pins: at the full code +31 (TP<4:0> high: threshold up by 31 steps, about 5 LSB)
    every input of comp_seq(0) decides 0, at -31 (TN<4:0> high) 1, on the cell and on the model."""
    p = comp.design()
    if osdi is None:
        osdi = model(comp_va(p), comp.cell_name(p))
    vids = comp_seq(0.0)
    out = {}
    for c in codes:
        a, m = (comp_run(v, vids, 0.0, osdi if v == "va" else None, name="trim", code=c)["rows"][1:]
                for v in ("spice", "va"))
        out[c] = dict(cell=[x["bit"] for x in a], model=[x["bit"] for x in m])
    ok = all(v["cell"] == v["model"] == [int(c < 0)] * len(v["cell"]) for c, v in out.items())
    return dict(codes=out, ok=ok)


def comp_table(r: dict) -> str:
    ps = lambda x: f"{(x or float('nan')) * 1e12:.1f}"
    s = _md(["VRP - VRN (V)", "input - threshold (LSB)", "decision cell / model", "t_out cell (ps)",
             "t_out model (ps)", "dt"],
            [[f"{x['vrd']:+.3f}", f"{x['lsb']:+d}", f"{x['bit_ref']} / {x['bit_va']}", ps(x["t_ref"]), ps(x["t_va"]),
              f"{((x['t_va'] or 0) - (x['t_ref'] or 0)) * 1e12:+.1f} ps"] for x in r["rows"]])
    e = "; ".join(f"{k:+.3f} V: {v[0] * 1e15:.0f} / {v[1] * 1e15:.0f} fJ" for k, v in r["energy"].items())
    s += (f"\ndecisions agree: {r['agree']}; max |dt_out| {r['max_t_rel'] * 100:.1f} % (limit {T_OUT_TOL * 100:g} %); "
          f"energy per conversion cell / model: {e} (max {r['max_e_rel'] * 100:.1f} %, limit {E_TOL * 100:g} %); "
          f"C_in,diff cell {r['cin']['spice'] * 1e15:.2f} fF, model {r['cin']['va'] * 1e15:.2f} fF "
          f"({r['cin_rel'] * 100:+.1f} %, limit {CIN_TOL * 100:g} %): {'PASS' if r['ok'] else 'FAIL'}\n")
    return s


# ================================================================ gates
def gates_check(osdi: dict | None = None, workdir: Path | None = None) -> dict:
    specs, tmpl = G.library()
    ref = gate_run("spice", workdir=workdir)
    tm = gate_timing(ref)
    if osdi is None:
        osdi = {G.cell_name(s, tmpl): model(gate_va(s, tmpl, tm[G.cell_name(s, tmpl)]),
                                            G.cell_name(s, tmpl), Path(workdir or WORK) / "model") for s in specs}
    va = gate_run("va", osdi, workdir)
    rows = []
    for c, g in ref["cells"].items():
        m = va["cells"][c]
        rows.append(dict(cell=c, steps=len(g["expected"]), ref_ok=g["measured"] == g["expected"],
                         va_ok=m["measured"] == g["expected"], same=m["measured"] == g["measured"],
                         tpd=(g["tpd"], m["tpd"]), rise=(g["t_rise"], m["t_rise"]), fall=(g["t_fall"], m["t_fall"])))
    return dict(rows=rows, timing=tm, ok=all(r["same"] and r["ref_ok"] for r in rows))


def gates_table(r: dict) -> str:
    f = lambda x: f"{x[0] * 1e12:.1f} / {x[1] * 1e12:.1f}"
    ok = lambda b: "ok" if b else "WRONG"
    s = _md(["cell", "steps", "truth table cell / model", "tpd cell / model (ps)", "rise cell / model (ps)",
             "fall cell / model (ps)"],
            [[x["cell"], str(x["steps"]), f"{ok(x['ref_ok'])} / {ok(x['va_ok'])}", f(x["tpd"]), f(x["rise"]), f(x["fall"])]
             for x in r["rows"]])
    return s + f"\nevery truth table agrees: {'PASS' if r['ok'] else 'FAIL'}\n"


# ================================================================ encoder
def enc_run(b: int, view: str, osdi: Path | None = None, sample: int | None = None) -> dict:
    """The encoder in tran_adc_enc_va.cir over digital_benches.patterns: registered code per
    pattern (read before the edge after the one that registers it) and the mean clock-to-output
    delay of the output edges."""
    c, vdd, fs = TYP, TYP["vdd"], 500e6
    pats = DB.patterns(b, sample)
    n, period = 2 ** b, 1 / fs
    seq = [x for x, _ in pats] + [pats[-1][0]]
    net = net_file(E.spice_text(b), WORK / "net", E.cell_name(b)) if view == "spice" else None
    sources = "\n".join(f"Vt{k} t{k} 0 pwl({DB._pwl([s[k - 1] for s in seq], vdd, period)})" for k in range(1, n))
    douts = [f"d{j}" for j in range(b)]
    sim = run_bench("tran_adc_enc_va.cir", bench_tag("enc", b, view, sample), cell=E.cell_name(b), corner=c["corner"],
                    temp=c["temp"], vdd=vdd, fs=f"{fs:.6g}", tr=f"{DB.T_R:.6g}", tin=f"{DB.T_IN:.6g}",
                    tstop=f"{(len(seq) + 1) * period:.6g}", tstep="25p", sources=sources,
                    vec_names=" ".join(f"v({x})" for x in douts),
                    **dut_params(view, E.cell_name(b), " ".join(E.ports(b)), net, osdi))
    d = sim.data("enc")
    t = d["time"]
    codes = [sum(int(np.interp((i + 2) * period - 0.1 * period, t, d[f"v(d{j})"]) > vdd / 2) << j for j in range(b))
             for i in range(len(pats))]
    dl = []
    for i in range(1, len(pats) + 1):
        te = i * period + DB.T_R / 2
        for x in douts:
            tc = cross(t, d[f"v({x})"], vdd / 2, te, te + 0.45 * period)
            if tc is not None:
                dl.append(tc - te)
    return dict(codes=codes, expected=[E.code(b, x) for x, _ in pats], labels=[lb for _, lb in pats],
                t_cq=float(np.mean(dl)) if dl else float("nan"))


def enc_check(b: int = 4, osdi: Path | None = None, sample: int | None = None, reference: str = "spice",
              timing: dict | None = None) -> dict:
    """Registered codes of the model against the transistor-level encoder (reference 'spice') or
    against the gate-level model encoder.code (reference 'logic': no transistor-level run)."""
    if osdi is None:
        osdi = model(enc_va(b, timing or gate_timing()["enc"]), E.cell_name(b))
    va = enc_run(b, "va", osdi, sample)
    ref = enc_run(b, "spice", sample=sample) if reference == "spice" else dict(codes=va["expected"], t_cq=float("nan"))
    bad = [(lb, r, m) for lb, r, m in zip(va["labels"], ref["codes"], va["codes"]) if r != m]
    return dict(b=b, reference=reference, patterns=len(va["codes"]), mismatches=len(bad), bad=bad[:10],
                ref_vs_logic=sum(r != e for r, e in zip(ref["codes"], va["expected"])),
                t_cq=(ref["t_cq"], va["t_cq"]), ok=not bad)


def enc_table(rs: list[dict]) -> str:
    return _md(["encoder", "reference", "patterns", "model codes differing", "reference vs gate-level model",
                "t_clk->d reference / model (ps)", "result"],
               [[f"B={r['b']}", "transistor level" if r["reference"] == "spice" else "gate-level model",
                 str(r["patterns"]), str(r["mismatches"]), str(r["ref_vs_logic"]),
                 f"{r['t_cq'][0] * 1e12:.0f} / {r['t_cq'][1] * 1e12:.0f}", "PASS" if r["ok"] else "FAIL"] for r in rs])


# ================================================================ CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.adc.va_check", description=__doc__.splitlines()[0])
    ap.add_argument("family", choices=("ladder", "comp", "gates", "enc"))
    ap.add_argument("b", nargs="*", type=int, help="resolutions (ladder: 4 5 6; enc: 4 at transistor level)")
    ap.add_argument("--osdi", default=None, help="a compiled model to check (ladder/enc: one B; comp)")
    ap.add_argument("--sample", type=int, default=None, help="enc: bubble patterns per kind (default all)")
    ap.add_argument("--report", default=None)
    a = ap.parse_args(argv)
    osdi = Path(a.osdi) if a.osdi else None
    if a.family == "ladder":
        rs = [ladder_check(b, osdi) for b in (a.b or [4, 5, 6])]
        text, ok = ladder_table(rs), all(r["ok"] for r in rs)
    elif a.family == "comp":
        r, t = comp_check(osdi), comp_trim_check(osdi)
        text = comp_table(r) + "".join(f"trim code {c:+d}: decisions at +-1..3 LSB cell {v['cell']}, model {v['model']}\n"
                                       for c, v in t["codes"].items())
        ok = r["ok"] and t["ok"]
    elif a.family == "gates":
        r = gates_check()
        text, ok = gates_table(r), r["ok"]
    else:
        rs = [enc_check(b, osdi, a.sample) for b in (a.b or [4])]
        text, ok = enc_table(rs), all(r["ok"] for r in rs)
    if a.report:
        rep = Path(a.report)
        rep.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(rep, text)
    print(text + ("" if ok else "FAIL: the model departs from the cell beyond the limits\n"), end="")
    return 0 if ok else 1


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.adc.va_check", main))
