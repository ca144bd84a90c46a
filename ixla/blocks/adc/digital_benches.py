"""Transistor-level benches of the ADC's digital cells (benches/tran_adc_enc.cir): the encoder's
functional test over thermometer codes and bubbles at a corner and clock rate, with its
combinational delay, setup slack and supply power.

    python -m ixla.blocks.adc.digital_benches [--b 4] [--corner mos_ss --temp 125 --vdd 1.08]
                                              [--fs 500e6] [--sample N] [--json]

Short form (tests): B = 4, every code plus its single and double bubbles, worst corner.
Long form: the same for B = 6 with a sample of the patterns (--sample).
"""
from __future__ import annotations

import argparse
import json
import random
import sys
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.adc import encoder as E

WORST = dict(corner="mos_ss", temp=125.0, vdd=1.08)
TYP = dict(corner="mos_tt", temp=27.0, vdd=1.2)
T_IN = 0.3e-9          # comparator outputs change this long after the rising clock edge
T_R = 40e-12           # edge time of the bench's ideal sources


def patterns(b: int, sample: int | None = None, seed: int = 5) -> list[tuple[list[int], str]]:
    """(bits, label) in bench order: every valid code in a zigzag (0, N-1, 1, N-2, ...: the
    largest input steps), then the single and double bubbles (all, or `sample` of each drawn
    with a fixed seed)."""
    n = 2 ** E.check_b(b)
    order = []
    lo, hi = 0, n - 1
    while lo <= hi:
        order.append(lo)
        if hi != lo:
            order.append(hi)
        lo, hi = lo + 1, hi - 1
    out = [(E.thermometer(b, c), f"code{c}") for c in order]
    rng = random.Random(seed)
    for kind in ("single", "double"):
        ps = E.bubble_patterns(b, kind)
        if sample is not None and sample < len(ps):
            ps = rng.sample(ps, sample)
        out += [(x, f"{kind}@{c}") for x, c in ps]
    return out


def _pwl(values: list[int], vdd: float, period: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            t = i * period + T_IN
            pts += [(t, values[i - 1] * vdd), (t + T_R, values[i] * vdd)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def encoder_functional(b: int = 4, corner: str = "mos_ss", temp: float = 125.0, vdd: float = 1.08,
                       fs: float = 500e6, sample: int | None = None, tag: str | None = None,
                       netlist: Path | None = None, tstep: float = 25e-12) -> dict:
    """Run the encoder over patterns() and compare every registered output with the gate-level
    model (encoder.code).  Returns per pattern: bits, expected, measured; the worst delay from
    an input change to the last flip-flop input crossing VDD/2, the setup slack left in the
    period, and the mean supply power."""
    from ixla.sim.ngspice import run_bench
    pats = patterns(b, sample)
    n = 2 ** b
    period = 1.0 / fs
    # one extra cycle holding the last pattern, so that it is registered and read
    seq = [p for p, _ in pats] + [pats[-1][0]]
    tstop = (len(seq) + 1) * period
    tag = tag or f"adc_enc/func_b{b}_{corner}_{temp:g}_{vdd:g}_{fs:g}_{sample}"
    if netlist is None:
        where = BUILD / "sim" / (tag + "_net")
        where.mkdir(parents=True, exist_ok=True)
        netlist = where / f"{E.cell_name(b)}.spice"
        netlist.write_text(E.spice_text(b))
    sources = "\n".join(f"Vt{k} t{k} 0 pwl({_pwl([s[k - 1] for s in seq], vdd, period)})"
                        for k in range(1, n))
    dnet = {it.conn["q"]: it.conn["d"] for it in E.netlist(b) if it.kind == "dff"}
    douts = [f"d{j}" for j in range(b)]
    internal = [f"xdut.{dnet[d]}" for d in douts]
    sim = run_bench("tran_adc_enc.cir", tag, netlist=netlist, cell=E.cell_name(b), corner=corner,
                    temp=temp, vdd=vdd, fs=f"{fs:.6g}", tr=f"{T_R:.6g}", tin=f"{T_IN:.6g}",
                    tstop=f"{tstop:.6g}", tstep=f"{tstep:.6g}", ports=" ".join(E.ports(b)),
                    sources=sources,
                    vec_names=" ".join(f"v({x})" for x in douts + internal))
    d = sim.data("enc")
    t = d["time"]
    res = []
    for i, (bits, label) in enumerate(pats):
        ts = (i + 2) * period - 0.1 * period          # registered at edge i+1, read before i+2
        meas = sum(int(np.interp(ts, t, d[f"v(d{j})"]) > vdd / 2) << j for j in range(b))
        res.append(dict(label=label, bits="".join(map(str, bits)), expected=E.code(b, bits),
                        measured=meas, ones=sum(bits), majority=E.majority_count(bits)))
    # delay: input change -> last crossing of VDD/2 on any flip-flop input, per cycle
    delays = []
    for i in range(1, len(pats)):
        t0 = i * period + T_IN + T_R / 2
        sel = (t >= t0) & (t <= (i + 1) * period + T_R / 2)
        last = None
        for x in internal:
            v = d[f"v({x})"][sel] - vdd / 2
            cross = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
            if len(cross):
                k = cross[-1]
                tc = t[sel][k] + (t[sel][k + 1] - t[sel][k]) * (-v[k]) / (v[k + 1] - v[k])
                last = tc if last is None else max(last, tc)
        if last is not None:
            delays.append(last - t0)
    i_vdd = -d["i(vdd)"]
    sel = t >= period
    p = float(np.trapezoid(i_vdd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd)
    delay = max(delays) if delays else 0.0
    fails = [r for r in res if r["measured"] != r["expected"]]
    return dict(b=b, corner=corner, temp=temp, vdd=vdd, fs=fs, patterns=len(res), results=res,
                fails=len(fails), failed=fails[:10], delay=delay,
                setup_slack=period - T_IN - T_R / 2 - delay, power=p, energy=p / fs,
                latency_cycles=1)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.adc.digital_benches", description=__doc__.split("\n")[0])
    ap.add_argument("--b", type=int, default=4)
    ap.add_argument("--corner", default=WORST["corner"])
    ap.add_argument("--temp", type=float, default=WORST["temp"])
    ap.add_argument("--vdd", type=float, default=WORST["vdd"])
    ap.add_argument("--fs", type=float, default=500e6)
    ap.add_argument("--sample", type=int, default=None)
    ap.add_argument("--json", action="store_true")
    a = ap.parse_args(argv)
    try:
        r = encoder_functional(a.b, a.corner, a.temp, a.vdd, a.fs, a.sample)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.json:
        print(json.dumps({k: v for k, v in r.items() if k != "results"}, indent=1))
    else:
        print(f"adc_enc_b{a.b} {a.corner} {a.temp:g} C {a.vdd:g} V {a.fs / 1e6:g} MS/s: "
              f"{r['patterns'] - r['fails']}/{r['patterns']} patterns correct, delay "
              f"{r['delay'] * 1e12:.0f} ps, setup slack {r['setup_slack'] * 1e12:.0f} ps, "
              f"power {r['power'] * 1e3:.3f} mW")
    return 0 if r["fails"] == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
