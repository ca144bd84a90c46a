"""Cross-checks of the LNA's large-signal and Monte Carlo figures (issue 21): each
reported figure against the same figure measured a second way on the same netlist, as
ixla.check.crosscheck Pairs.

Large signal (typical corner; lna_n64 schematic and extracted, the chips' schematics):

  * input P1dB.  Primary: tran_lna_p1db, a single-tone transient power sweep up to and beyond
    compression, the gain at each power from a DFT, P1dB interpolated where the gain has fallen
    1 dB (benches.p1db).  Second: tran_lna_ps, its own transient at three small powers
    (PS_DBM, 9 to 21 dB below compression), the complex fundamental gain from a least-squares
    fit of DC + three harmonics, fitted as G(A) = a1 + (3/4) a3 A^2 (a cubic power series,
    c = (3/4) a3/a1), and extrapolated to |G| = 0.891 |a1|: A_1dB^2 = 0.1087/|c| =
    0.145 |a1/a3| when a3/a1 is real (the exact root of |1 + c A^2| = 10^(-1/20) is used).
    Where a second transient costs too much (the extracted netlist: 60 CPU-s), the same series
    is fitted to the compression sweep's own runs at its small powers (sweep_power_series: a
    second reducer, sharing the simulation but none of the primary's reduction).
  * input IP3.  Primary: tran_lna_iip3, two tones 100 MHz apart, IM3 from a DFT,
    IIP3 = Pin + (Pout - P_IM3)/2 (benches.iip3).  Second: the same single-tone power series,
    the intercept of the fundamental and the cubic term, A_IIP3^2 = (4/3)|a1/a3| = 1/|c|
    (per tone, available power), i.e. 9.64 dB above the series' P1dB; no two-tone run.

Monte Carlo (the mc_lna rows' mean + or - 3 sigma at typ and their PVT corners, and the mc_lna
_bias section): the same bench with a second fixed seed (the design's seed + SEED_STEP) and the
same run count, reduced by this module's own statistics (the listing read by ixla.sim.ngspice's
read_print, which the primary shares).  Mean, sigma and the 3-sigma bound must agree within MC_K
standard errors of the difference of two samples (mc_tolerances, sigma the larger sample's), the
worst run within the pooled runs' median-to-extreme span (worst_tolerance, distribution-free:
the NF at one PVT corner has a 6-sigma run).
A second reducer on the primary's own per-run output (mc.txt) must reproduce its mean, sigma,
worst and bound exactly: that catches a reducer error in sigma or the worst run that the
sampling error of 20 runs hides.

Area: ixla.check.crosscheck.area_pairs (the GDS read by gdstk against KLayout's bounding box).
"""
from __future__ import annotations

import math
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.check.crosscheck import Pair

PS_DBM = (-42.0, -36.0, -30.0)     # power-series amplitudes (available dBm at the source)
P1DB_TOL_DB = 1.0
IIP3_TOL_DB = 1.0
SEED_STEP = 1                      # the second Monte Carlo seed: the design's mc_seed + SEED_STEP
MC_K = 4.0                         # Monte Carlo tolerance: this many standard errors of the difference
R0 = 50.0
ONE_DB = 10 ** (-1 / 20)           # |G| / |a1| at 1 dB compression

# the Monte Carlo rows' figures: mc.txt column of mc_lna, the worse direction (+1: higher is
# worse, the row's bound is mean + 3 sigma; -1: lower is worse, mean - 3 sigma), unit.  Stated
# here again (not read from benches.MC_FIGS), so that an error there is not copied.
MC_ROWS = {"supply_current_a": ("icc", +1, "A"), "s21_min_db": ("mcs21", -1, "dB"),
           "s11_max_db": ("mcs11", +1, "dB"), "nf_max_db": ("mcnf", +1, "dB"), "s12_max_db": ("mcs12", +1, "dB")}
# mc_lna_bias (the datasheet's "Monte Carlo (mismatch libraries, typical corner)"): the primary's
# key prefix -> (mc.txt column, worse direction, unit, the primary's key of its worst run)
MC_BIAS = {"icc": ("icc", +1, "A", "icc_max_a"), "nf": ("mcnf", +1, "dB", "nf_max_db"),
           "s21": ("mcs21", -1, "dB", "s21_min_db")}


# ------------------------------------------------------------------ bench set-up

def _chip(chip):
    from ixla.blocks.lna import chip as chip_mod
    return chip_mod.load("lna") if chip is None else chip


def schematic_netlist(chip=None) -> Path:
    """The chip's generated schematic netlist, as benches.characterize runs it (with the kit
    resistors' self-heating where the design asks for it); written only where it differs, so a
    run reading it elsewhere never sees it half-written."""
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams, lna_netlist, write
    chip = _chip(chip)
    p = LnaParams(**chip.design["params"])
    kw = {k: v for k, v in asdict(p).items() if k not in ("n", "ic")}
    path = BUILD / "cells" / chip.cell / f"{chip.cell}.spice"
    if not path.is_file() or path.read_text() != lna_netlist(p.n, p.ic, chip.block, **kw):
        path = write(p.n, p.ic, block=chip.block, **kw)
    return lb.self_heating_netlist(path) if p.res_self_heating else path


def bench_base(chip, netlist: Path, cell: str, corner: str) -> dict:
    """The placeholders every LNA bench shares at `corner`, as benches.characterize sets them
    (supply, IREF with the corner's bias factor, device corners, temperature, the stated match)."""
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna.netlist import LnaParams
    chip = _chip(chip)
    c = chip.spec["corners"][corner]
    p = LnaParams(**chip.design["params"])
    return dict(netlist=Path(netlist).resolve(), cell=cell, corner=lb.corner_block(c), temp=c["temp"],
                vcc=lb._vcc(chip.design, c), iref=lb._iref(p, c), match=lb.match_netlist(chip.design["match"]),
                **lb.dut(p, cell, chip.design))


def _netlist(chip, netlist):
    """The netlist a bench runs (the schematic by default), as benches.characterize takes it."""
    from ixla.blocks.lna import benches as lb
    if netlist is None:
        return schematic_netlist(chip)
    return lb.self_heating_netlist(netlist) if chip.params.res_self_heating else Path(netlist)


# ------------------------------------------------------------------ power series (P1dB, IIP3)

def dbm_to_amp(p_dbm: float) -> float:
    """Source EMF amplitude (V) whose available power into R0 is p_dbm: P = A^2 / (8 R0)."""
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (p_dbm / 10))


def amp_to_dbm(a2: float) -> float:
    """Available power (dBm) of a source EMF of squared amplitude a2 (V^2)."""
    return 10 * math.log10(a2 / (8 * R0) / 1e-3)


def fundamental(t, y, f: float, t0: float) -> complex:
    """Complex amplitude of the component at f of y(t) over t >= t0 (an integer number of
    periods): least-squares fit of DC and the first three harmonics (not a correlation
    integral, as the primary reducer takes)."""
    sel = t >= t0 - 1e-15
    ts, ys = t[sel], y[sel]
    if len(ts) < 8 or ts[-1] - ts[0] < 1 / f * (1 - 1e-9):
        raise ValueError(f"{len(ts)} time points from {t0:.6g} s on: less than a period of {f:.6g} Hz to fit")
    w = 2 * math.pi * f
    cols = [np.ones_like(ts)] + [fn(h * w * ts) for h in (1, 2, 3) for fn in (np.cos, np.sin)]
    co, *_ = np.linalg.lstsq(np.column_stack(cols), ys, rcond=None)
    return complex(co[1], -co[2])


def fit_power_series(pin_dbm, gain) -> dict:
    """Fit the complex gains `gain` at the available powers `pin_dbm` (at least two, all well
    below compression) with G = a1 + (3/4) a3 A^2 (least squares in A^2); extrapolate the input
    1 dB compression point (smallest A^2 with |1 + c A^2| = 10^(-1/20), c = (3/4) a3 / a1) and the
    input third-order intercept (A^2 = 1/|c| = (4/3)|a1/a3|), both as available dBm (per tone)."""
    a2 = np.array([dbm_to_amp(p) ** 2 for p in pin_dbm])
    g = np.asarray(gain, dtype=complex)
    co, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(a2), a2]).astype(complex), g, rcond=None)
    a1, b = co
    c = b / a1
    roots = np.roots([abs(c) ** 2, 2 * c.real, 1 - ONE_DB ** 2])
    pos = [r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r) and r.real > 0]
    p1 = amp_to_dbm(min(pos)) if pos else float("nan")     # none: the series does not compress
    comp = (20 * np.log10(np.abs(g) / abs(a1))).tolist()
    return {"p1db_in_dbm": p1, "iip3_dbm": amp_to_dbm(1 / abs(c)), "gain_db": 20 * math.log10(abs(a1)),
            "c_per_v2": [float(c.real), float(c.imag)], "c_phase_deg": math.degrees(math.atan2(c.imag, c.real)),
            "pin_dbm": list(map(float, pin_dbm)), "compression_db": comp,
            # the cubic law: compression grows as A^2 (ratio of the two largest powers' compression
            # against the ratio of their powers; 1 = purely third order)
            "cubic_law": float((comp[-1] / comp[-2]) / (a2[-1] / a2[-2])) if len(comp) > 2 and comp[-2] else float("nan")}


def run_power_series(chip=None, netlist: Path | None = None, cell: str | None = None, view: str = "sch",
                     form: str = "short", corner: str = "typ", amps_dbm=PS_DBM, tag: str | None = None) -> dict:
    """Run benches/tran_lna_ps.cir (single tone at the chip's P1dB frequency, the powers
    `amps_dbm`, the form's time step and length, as the compression sweep) on `netlist` (default
    the chip's schematic) and fit the power series (fit_power_series)."""
    from ixla.blocks.lna import benches as lb
    from ixla.sim.ngspice import run_bench
    chip = _chip(chip)
    fm = lb.FORMS[form]
    fin = chip.p1db_hz
    tstop = lb.tran_stop(fm, fin)
    netlist = _netlist(chip, netlist)
    cell = cell or chip.cell
    sweep = []
    for k, p in enumerate(amps_dbm):
        sweep += [f"alter @vin[sin] = [ 0 {dbm_to_amp(p):.8g} {fin:.8g} ]",
                  f"tran {fm['tstep']:.4g} {tstop:.4g} 0 {fm['tstep']:.4g}", "linearize v(out)",
                  f"wrdata ps_{k}.dat v(out)", "destroy all"]
    pre = "lna" if chip.block == "lna" else chip.block
    sim = run_bench("tran_lna_ps.cir", tag or f"{pre}_{view}_{form}_{corner}_xps",
                    **bench_base(chip, netlist, cell, corner), fin=fin, sweep="\n".join(sweep))
    t0 = tstop - fm["nper"] / fin
    gains = []
    for k, p in enumerate(amps_dbm):
        d = sim.data(f"ps_{k}")
        gains.append(fundamental(d["time"], d["v(out)"], fin, t0) / (dbm_to_amp(p) / 2))   # vs the incident wave
    out = fit_power_series(amps_dbm, gains)
    out.update(f_hz=fin, corner=corner, view=view)
    return out


def sweep_power_series(chip, sim_dir: Path, form: str = "short", max_dbm: float = PS_DBM[-1]) -> dict:
    """The power series from the primary compression sweep's own runs (a stored tran_lna_p1db
    run, benches.characterize's) at its powers up to max_dbm (short form: -45, -33, -30 dBm):
    the second method without a second simulation (this module's DFT, powers and fit; none of
    benches.p1db's reduction), where a run of tran_lna_ps would cost too much."""
    from ixla.blocks.lna import benches as lb
    chip = _chip(chip)
    fm, fin = lb.FORMS[form], chip.p1db_hz
    t0 = lb.tran_stop(fm, fin) - fm["nper"] / fin
    sim = _stored(sim_dir, "tran_lna_p1db")
    pins, gains = [], []
    for k, p in enumerate(fm["amps_dbm"]):          # the order the bench ran them (tran_<k>)
        if p > max_dbm:
            continue
        d = sim.data(f"tran_{k}")
        pins.append(float(p))
        gains.append(fundamental(d["time"], d["v(out)"], fin, t0) / (dbm_to_amp(p) / 2))
    out = fit_power_series(pins, gains)
    out.update(f_hz=fin, source=str(sim_dir))
    return out


def large_signal_pairs(figs: dict, ps: dict, view: str = "sch", corner: str = "typ") -> list[Pair]:
    """P1dB (and IIP3 where the primary reports it) of the primary's figures at `corner`
    against the power series `ps` (run_power_series)."""
    ex = {k: ps[k] for k in ("gain_db", "c_phase_deg", "compression_db", "cubic_law", "f_hz")}
    out = [Pair("p1db_in_dbm", corner, figs["p1db_in_dbm"], ps["p1db_in_dbm"], P1DB_TOL_DB, "abs", "dBm",
                "cubic power series from three small powers vs the compression sweep: the fifth and higher "
                "orders a cubic extrapolation leaves out and the sweep's 3 dB steps put the two 0.1..0.5 dB apart "
                "(lna_n64 schematic and extracted, the three chips); "
                f"+-{P1DB_TOL_DB:g} dB still fails a 3 dB (factor 2) input-power error by 1.5 dB",
                view, ex)]
    if isinstance(figs.get("iip3_dbm"), (int, float)):
        out.append(Pair("iip3_dbm", corner, figs["iip3_dbm"], ps["iip3_dbm"], IIP3_TOL_DB, "abs", "dBm",
                        "intercept of the single-tone cubic term vs the two-tone IM3 bench: the second-order "
                        "terms feed IM3 through f2-f1 (100 MHz, the bias network) and 2f, compression through DC "
                        "and 2f: 0.12 dB apart on the lna_n64 schematic, 0.48 dB extracted; "
                        f"+-{IIP3_TOL_DB:g} dB fails a 3 dB error by 1.5 dB, the wrong IM3 slope (9 dB) "
                        "and a sign error (>50 dB)", view, ex))
    return out


# ------------------------------------------------------------------ Monte Carlo

def read_print(text: str, where="print listing") -> dict:
    """Columns of an ngspice `print a b ... > file` listing, named by its header line
    (ixla.sim.ngspice.read_print, the reader the primary's benches share: the cross-check's
    second way lies in its benches and statistics).  What that reader refuses (a row of another
    length, out of index order or with a word that is not a finite number, a cut last line, no
    header or no rows) is one line naming `where`, a ValueError as this module's other errors."""
    from ixla.sim.ngspice import SimError
    from ixla.sim.ngspice import read_print as read
    try:
        return read(text, where)
    except SimError as e:
        raise ValueError(str(e)) from None


def stats(x, worse: int) -> dict:
    """mean, sample sigma (n - 1), the worst run and the 3-sigma bound on the worse side."""
    x = np.asarray(x, dtype=float)
    m, s = float(np.mean(x)), float(np.std(x, ddof=1))
    return {"mean": m, "std": s, "worst": float(np.max(x) if worse > 0 else np.min(x)),
            "bound_3s": m + 3 * s * (1 if worse > 0 else -1), "runs": int(len(x))}


def mc_tolerances(s: float, n1: int, n2: int, k: float = MC_K) -> dict:
    """Tolerances of two independent Monte Carlo samples of n1 and n2 runs of a figure of sigma
    s (for a normal figure): k standard errors of the difference of
      mean:        sqrt(1/n1 + 1/n2) s
      mean + 3 s:  sqrt(1/n1 + 9/(2(n1-1)) + 1/n2 + 9/(2(n2-1))) s   (Var s ~ s^2/(2(n-1)))
      sigma:       a ratio, exp(k sqrt(1/(2(n1-1)) + 1/(2(n2-1))))    (sd of ln s ~ 1/sqrt(2(n-1)))."""
    if n1 != n2:
        raise ValueError(f"the second Monte Carlo sample has {n2} runs, the primary {n1}: same count needed")
    return {"mean": k * s * math.sqrt(1 / n1 + 1 / n2),
            "bound_3s": k * s * math.sqrt(1 / n1 + 9 / (2 * (n1 - 1)) + 1 / n2 + 9 / (2 * (n2 - 1))),
            "std": math.exp(k * math.sqrt(1 / (2 * (n1 - 1)) + 1 / (2 * (n2 - 1))))}


def worst_tolerance(x1, x2, worse: int) -> float:
    """Tolerance of the two samples' worst runs, free of any assumed distribution: the pooled
    runs' distance from their median to their extreme on the worse side.  Both true worst runs
    lie in that span unless one sample holds exactly the better half of the pooled runs
    (probability 2/C(2n, n), 1e-11 for n = 20); the other side's extreme of one sample (min for
    max) lies beyond its median, so outside the span unless that sample also holds the pooled
    extreme (then the second reducer on the primary's runs catches it)."""
    x = np.concatenate([np.asarray(x1, float), np.asarray(x2, float)])
    med = float(np.median(x))
    return float(x.max() - med) if worse > 0 else float(med - x.min())


def _distinct(a, b, what):
    """The second seed must draw another sample: refuse one sharing most runs with the first."""
    same = len(set(np.round(a, 12)) & set(np.round(b, 12)))
    if same > len(a) // 2:
        raise AssertionError(f"{what}: the second seed repeats {same} of {len(a)} runs of the first (not a new sample)")


def sample_pairs(prim: dict, x1, x2, worse: int, figure: str, corner: str, view: str, unit: str,
                 names: dict | None = None) -> list[Pair]:
    """Pairs of the primary's statistics `prim` (its keys for mean, std, worst, bound_3s under
    `names`: stat -> key; default the same names) against the second seed's runs x2.  The
    primary's own runs x1 (read from its output, not from its reducer) only widen the
    tolerances: sigma is the larger of the two samples' (a heavy tail in either sample, such as
    a 6-sigma NF run seen at one corner, widens it rather than failing the check)."""
    s1, s2 = stats(x1, worse), stats(x2, worse)
    n1 = int(prim.get("runs", s1["runs"]))
    if n1 != s1["runs"]:
        raise ValueError(f"{figure} {corner}: the primary reports {n1} runs, its output holds {s1['runs']}")
    sig = max(s1["std"], s2["std"])
    tol = dict(mc_tolerances(sig, n1, s2["runs"]), worst=worst_tolerance(x1, x2, worse))
    names = names or {k: k for k in ("mean", "std", "worst", "bound_3s")}
    out = []
    for st, key in names.items():
        if key not in prim:
            continue
        why = (f"second seed, {s2['runs']} runs: " + (
            f"{MC_K:g} standard errors of the difference of two samples (sigma {sig:.3g} {unit}, the larger "
            "sample's); " if st != "worst" else "median-to-extreme span of the pooled runs (distribution-free); "))
        why += {"mean": "a factor 2 or sign error moves it by the mean itself",
                "bound_3s": "mean - 3 sigma in place of mean + 3 sigma (min for max) moves it by 6 sigma, "
                            "twice the tolerance; a factor 2 by the bound itself",
                "worst": "the other side's extreme (min for max) falls outside unless the primary holds the "
                         "pooled extreme; the second reducer on the primary's runs is the sure catch",
                "std": "a ratio: gross errors only (sigma to sigma^2, a zero sigma); a factor 2 in sigma is "
                       "caught by the second reducer on the primary's runs"}[st]
        out.append(Pair(f"{figure}.{st}" if st != "bound_3s" else f"mc_{figure}_3s", corner, prim[key], s2[st],
                        tol[st], "ratio" if st == "std" else "abs", unit, why, view,
                        {"second_seed_stats": s2, "primary_runs_stats": s1}))
    return out


def rereduce_pairs(prim: dict, x1, worse: int, figure: str, corner: str, view: str, unit: str,
                   names: dict | None = None) -> list[Pair]:
    """The primary's statistics against this module's statistics of the primary's own per-run
    values x1 (its mc.txt): the same numbers, to float rounding (rel 1e-9)."""
    s1 = stats(x1, worse)
    names = names or {k: k for k in ("mean", "std", "worst", "bound_3s")}
    out = []
    for st, key in names.items():
        if key in prim:
            out.append(Pair(f"{figure}.{st}.rereduced" if st != "bound_3s" else f"mc_{figure}_3s.rereduced",
                            corner, prim[key], s1[st], 1e-9, "rel", unit,
                            "second reducer on the primary's own runs (mc.txt): identical numbers; any "
                            "reducer error (factor 2, sign, min for max) fails it", view))
    return out


def run_mc_seed(chip=None, netlist: Path | None = None, cell: str | None = None, view: str = "sch",
                corners=("typ",), form: str = "short", seed: int | None = None, bench: str = "mc_lna") -> dict:
    """Run the Monte Carlo bench `bench` (mc_lna: the rows' statistics, at each of `corners`;
    mc_lna_bias: the datasheet's mismatch section, typical corner) with a second fixed seed
    (the design's mc_seed + SEED_STEP) and the form's run count, on the same netlist, corner
    libraries and placeholders as benches.characterize; {corner: per-run columns (read_print)}."""
    from ixla.blocks.lna import benches as lb
    from ixla.sim.ngspice import run_many
    chip = _chip(chip)
    fm = lb.FORMS[form]
    seed = chip.design["mc_seed"] + SEED_STEP if seed is None else seed
    netlist = lb.mismatch_netlist(_netlist(chip, netlist))
    cell = cell or chip.cell
    pre = "lna" if chip.block == "lna" else chip.block
    band = [float(x) for x in chip.spec["band_hz"]]
    calls = []
    for cn in corners:
        c = chip.spec["corners"][cn]
        base = bench_base(chip, netlist, cell, cn)
        if bench == "mc_lna":
            base.update(corner=lb.stat_mismatch_block() if cn == "typ" else lb.corner_block(c, mismatch=True),
                        npts=fm["band_npts"], fstart=band[0], fstop=band[1])
        else:
            fnf, fnf2 = chip.mc_hz
            base.update(corner=lb.corner_block(c, mismatch=True), fnf=fnf, fnf2=fnf2)
        calls.append((f"{bench}.cir", f"{pre}_{view}_{form}_{cn}_{bench}_seed{seed}",
                      dict(base, runs=fm["mc_runs"], seed=seed)))
    sims = run_many(calls)
    return {cn: dict(read_print(sim.text("mc.txt"), sim.deck.parent / "mc.txt"), seed=seed)
            for cn, sim in zip(corners, sims)}


def nf_offset(figs: dict) -> float:
    """The .noise NF minus the .sp NF at the corner's nominal point (the rows' NF is .noise's):
    from the primary's figures, as the mc_lna rows apply it; either missing is one line."""
    miss = [k for k in ("nf_max_db", "nf_sp_max_db") if not isinstance(figs.get(k), (int, float))]
    if miss:
        raise ValueError(f"the mc_lna NF offset needs the primary's {' and '.join(miss)} (the noise and sp_band "
                         f"benches at the corner)")
    return float(figs["nf_max_db"]) - float(figs["nf_sp_max_db"])


def mc_columns(cols: dict, figs: dict) -> dict:
    """mc_lna per-run values as the rows take them: supply current with the corner's IREF
    (sourced by the chip's bias generator), NF shifted to the .noise bench's (nf_offset)."""
    out = {}
    for fig, (col, _, _) in MC_ROWS.items():
        x = np.asarray(cols[col], dtype=float)
        if fig == "supply_current_a":
            x = x + float(figs["iref_a"])
        elif fig == "nf_max_db":
            x = x + nf_offset(figs)
        out[fig] = x
    return out


def mc_pairs(figs: dict, cols1: dict, cols2: dict, corner: str, view: str = "sch") -> list[Pair]:
    """The mc_lna rows at `corner`: the primary's statistics (figs["mcp"], its reducer's) against
    the second seed's runs cols2 (run_mc_seed, sample_pairs), and against the second reducer on
    the primary's own runs cols1 (stored_columns of its mc_lna run, rereduce_pairs)."""
    prim = figs["mcp"]
    x1, x2 = mc_columns(cols1, figs), mc_columns(cols2, figs)
    out = []
    for fig, (_, worse, unit) in MC_ROWS.items():
        p = dict(prim[fig], runs=prim["runs"])
        _distinct(x1[fig], x2[fig], f"{view} {corner} {fig}")
        out += rereduce_pairs(p, x1[fig], worse, fig, corner, view, unit)
        out += sample_pairs(p, x1[fig], x2[fig], worse, fig, corner, view, unit)
    return out


def mc_bias_pairs(figs: dict, cols1: dict, cols2: dict, view: str = "sch", corner: str = "typ") -> list[Pair]:
    """The datasheet's "Monte Carlo (mismatch libraries, typical corner)" (figs["mc"]: supply
    current and NF mean, sigma, worst; the worst S21) against the second seed's mc_lna_bias runs
    cols2, and against the second reducer on the primary's runs cols1."""
    prim = figs["mc"]
    out = []
    for key, (col, worse, unit, worst_key) in MC_BIAS.items():
        iref = float(figs["iref_a"]) if key == "icc" else 0.0     # supply current includes IREF
        x1 = np.asarray(cols1[col], dtype=float) + iref
        x2 = np.asarray(cols2[col], dtype=float) + iref
        sfx = "a" if key == "icc" else "db"
        names = {"mean": f"{key}_mean_{sfx}", "std": f"{key}_std_{sfx}", "worst": worst_key}
        names = {st: k for st, k in names.items() if k in prim}
        p = {k: prim[k] for k in names.values()} | {"runs": prim["runs"]}
        fig = f"mc_bias_{key}"
        _distinct(x1, x2, f"{view} {corner} {fig}")
        out += rereduce_pairs(p, x1, worse, fig, corner, view, unit, names)
        out += sample_pairs(p, x1, x2, worse, fig, corner, view, unit, names)
    return out


# ------------------------------------------------------------------ the primary's stored runs

def primary_sim_dir(chip, view: str, corner: str, what: str, form: str = "short") -> Path:
    """Folder of a primary bench run of benches.characterize (its default tag:
    <block>_<view>_<form>_<corner>_<what>, what = p1db, iip3, mc, mcp)."""
    pre = "lna" if _chip(chip).block == "lna" else _chip(chip).block
    return BUILD / "sim" / f"{pre}_{view}_{form}_{corner}_{what}"


def _stored(sim_dir: Path, bench: str):
    from ixla.sim.ngspice import Sim
    deck = Path(sim_dir) / f"{bench}.cir"
    if not deck.is_file():
        raise FileNotFoundError(f"{deck}: no stored primary run")
    return Sim(deck, "")


def rereduce_p1db(chip, sim_dir: Path, form: str = "short") -> dict:
    """The primary reducer (benches.p1db, looked up at call time) on a stored tran_lna_p1db run."""
    from ixla.blocks.lna import benches as lb
    chip = _chip(chip)
    fm, fin = lb.FORMS[form], chip.p1db_hz
    amps = [dbm_to_amp(p) for p in fm["amps_dbm"]]
    return lb.p1db(_stored(sim_dir, "tran_lna_p1db"), amps, fin, fm["nper"], lb.tran_stop(fm, fin))


def rereduce_iip3(chip, sim_dir: Path, form: str = "short") -> dict:
    """The primary reducer (benches.iip3, looked up at call time) on a stored tran_lna_iip3 run."""
    from ixla.blocks.lna import benches as lb
    chip = _chip(chip)
    fm = lb.FORMS[form]
    f1, f2, window, t3 = lb.ip3_setup(fm, chip.p1db_hz)
    return lb.iip3(_stored(sim_dir, "tran_lna_iip3"), fm["ip3_dbm"], f1, f2, window, t3)


def rereduce_mcp(sim_dir: Path, figs: dict) -> dict:
    """The primary reducer (benches.reduce_mc and its MC_FIGS, looked up at call time) on a
    stored mc_lna run at a corner whose primary figures are `figs`."""
    from ixla.blocks.lna import benches as lb
    d = lb._read_print(_stored(sim_dir, "mc_lna").text("mc.txt"), ("icc", "s21", "s11", "nf", "s12"),
                       Path(sim_dir) / "mc.txt")
    m = lb.reduce_mc(d, figs["iref_a"], nf_offset(figs))
    return {"mcp": m, "iref_a": figs["iref_a"], **{k: figs[k] for k in ("nf_max_db", "nf_sp_max_db") if k in figs}}


def stored_columns(sim_dir: Path, bench: str = "mc_lna") -> dict:
    """The per-run columns of a stored Monte Carlo run (read_print, by its header's names)."""
    return read_print(_stored(sim_dir, bench).text("mc.txt"), Path(sim_dir) / "mc.txt")
