"""The LNA's external input match with real parts (issue 11): lossy inductors and capacitors with a
stated Q and a +-tolerance (ixla/blocks/lna/parts/match_parts.yaml), the NF/S11/S21 penalty against the
ideal network the rows are signed off with, and alternative networks fitted for a small penalty.

Model.  Each part is its ideal reactance with a series resistance R(f) = R(f_ref)·(f/f_ref)^a,
R(f_ref) = ω_ref·L/Q_L (inductor) or 1/(ω_ref·C·Q_C) (capacitor); a shunt part is the same branch
to ground.  The ladder and the cell are cascaded as ABCD matrices (the cell's from its ngspice
S-parameters, ixla.blocks.lna.match.cell_twoport), S11/S21 of the whole from the product; noise in
the chain (ABCD) correlation form: a series branch Z adds a voltage source of 4kT·Re Z, a shunt
branch Y a current source of 4kT·Re Y, the cell its own matrix from (NFmin, Rn, Γopt) at the
circuit temperature (ngspice `.sp` noise refers to it), and C_total = C_ladder + A_ladder·C_cell·A_ladderᴴ.
NF = 10·log10(1 + N/(4k·T0·Z0)) with N the total input noise at Z0: T0 = 290 K as the spec's rows
(the `.noise` bench); `nf_sp` refers to the circuit temperature as ngspice's `.sp` NF.  The parts
are at the corner's temperature (board at the chip's ambient).  With Q → ∞ this is exactly
ixla.blocks.lna.match.cascade.

    python -m ixla.blocks.lna.match_parts [--pex NETLIST] [--json OUT] [--png PNG] [--validate]
        -> every network of match_parts.yaml (and the stated one): ideal, lossy, tolerance table
    python -m ixla.blocks.lna.match_parts --fit hp6|series_l,shunt_c,series_l,series_c [--pex NETLIST]
        -> values of that network (of match_parts.yaml, with its fit settings) or ladder minimising
           the lossy typical NF (for match_parts.yaml)
"""
from __future__ import annotations

import itertools
import json
import math
import time
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import match as lm
from ixla.blocks.lna.benches import T0
from ixla.blocks.lna.netlist import LnaParams, cell_name, write

HERE = Path(__file__).resolve().parent
# a folder of its own: a YAML beside the modules would join every LNA module's make dependencies
PARTS = HERE / "parts" / "match_parts.yaml"
RESULTS = BUILD / "results" / "lna_match_parts.json"
Z0 = lm.Z0
IDEAL = {"q_l": math.inf, "q_c": math.inf}
IDEAL_PARTS = {"f_ref_hz": 2e9, "r_exponent_l": 0.0, "r_exponent_c": 0.0, **IDEAL}
KINDS = tuple(lm.BOUNDS)


def _schema():
    from ixla.schema import DictOf, ListOf, Map, Num, Int, Str, Word
    q = Num(1.0, 1e9)
    parts = Map({"f_ref_hz": Num(1e6, 1e11, "Hz"), "q_l": q, "q_c": q, "r_exponent_l": Num(-2, 2),
                 "r_exponent_c": Num(-2, 2), "tolerance": Num(0, 0.5), "mc_draws": Int(1, 100000),
                 "mc_seed": Int(0, 2 ** 31 - 1)})
    lim = {"s11_max_db": Num(-40, 0, "dB"), "s21_min_db": Num(-10, 60, "dB"), "nf_typ_max_db": Num(0, 10, "dB"),
           "starts": Int(0, 1000), "seed": Int(0, 2 ** 31 - 1)}
    fit = Map(lim)
    # a network's `fit`: what it was fitted with where that differs from the file's `fit`
    net = Map({"kinds": ListOf(Word(*KINDS), 1), "values": ListOf(Num(1e-15, 1e-6), 1)},
              {"note": Str(), "fit": Map({}, lim)})
    return Map({"parts": parts, "fit": fit, "networks": DictOf(net)}, {"recommended": Str()})


def load(path: Path | None = None) -> dict:
    """match_parts.yaml, validated; each network's kinds and values of equal length."""
    from ixla.schema import load as load_yaml
    from ixla.errors import UsageError
    path = path or PARTS
    d = load_yaml(_schema(), path)
    for name, n in d["networks"].items():
        if len(n["kinds"]) != len(n["values"]):
            raise UsageError(f"{path}: networks.{name}: {len(n['kinds'])} kinds but {len(n['values'])} values")
    if d.get("recommended", "stated") not in ("stated", *d["networks"]):
        raise UsageError(f"{path}: recommended: {d['recommended']!r} is not a network of the file")
    return d


def networks(cfg: dict | None = None) -> dict:
    """{name: {kinds, values, note}}: the stated match (design.yaml) first, then match_parts.yaml's."""
    cfg = cfg or load()
    m = lb.design()["match"]
    out = {"stated": {"kinds": [e["kind"] for e in m], "values": [float(e["value"]) for e in m],
                      "note": "the signed-off match (design.yaml)"}}
    out.update(cfg["networks"])
    return out


def resistance(kind: str, value, f, parts: dict):
    """Series resistance (ohm) of one part at frequencies f: Q stated at f_ref, R ∝ f^exponent."""
    fr = parts["f_ref_hz"]
    wr = 2 * np.pi * fr
    f = np.asarray(f, float)
    if kind.endswith("_l"):
        q, r0, a = parts["q_l"], wr * value, parts["r_exponent_l"]
    else:
        q, r0, a = parts["q_c"], 1 / (wr * value), parts["r_exponent_c"]
    if math.isinf(q):
        return np.zeros_like(f)
    return r0 / q * (f / fr) ** a


def ladder(kinds, values, f, parts: dict, temp_k: float, r=None):
    """(ABCD, noise correlation matrix / 4k) of the lossy ladder over f, each a 2×2 nested list of
    arrays; `r` gives each part's series resistance (ohm) instead of the Q law.  A series branch Z
    adds T·Re Z·a₁a₁ᴴ (a₁: the first column of the ABCD before it), a shunt branch Y T·Re Y·a₂a₂ᴴ."""
    w = 2 * np.pi * np.asarray(f, float)
    one, zero = np.ones_like(w, complex), np.zeros_like(w, complex)
    a11, a12, a21, a22 = one, zero, zero, one
    c11 = c12 = c22 = zero
    for i, (k, v) in enumerate(zip(kinds, values)):
        res = resistance(k, v, w / (2 * np.pi), parts) if r is None else np.broadcast_to(r[i], w.shape)
        z = res + (1j * w * v if k.endswith("_l") else 1 / (1j * w * v))
        if k.startswith("series"):
            g = temp_k * z.real
            c11, c12, c22 = c11 + g * abs(a11) ** 2, c12 + g * a11 * np.conj(a21), c22 + g * abs(a21) ** 2
            a12, a22 = a11 * z + a12, a21 * z + a22
        else:
            y = 1 / z
            g = temp_k * y.real
            c11, c12, c22 = c11 + g * abs(a12) ** 2, c12 + g * a12 * np.conj(a22), c22 + g * abs(a22) ** 2
            a11, a21 = a11 + a12 * y, a21 + a22 * y
    return [[a11, a12], [a21, a22]], [[c11, c12], [np.conj(c12), c22]]


def _mul(a, b):
    return [[a[i][0] * b[0][j] + a[i][1] * b[1][j] for j in (0, 1)] for i in (0, 1)]


def _herm(a):
    return [[np.conj(a[j][i]) for j in (0, 1)] for i in (0, 1)]


def cell_abcd(d: dict):
    """ABCD of the cell from its S-parameters (Z0), a 2×2 nested list of arrays."""
    s11, s12, s21, s22 = d["S_1_1"], d["S_1_2"], d["S_2_1"], d["S_2_2"]
    return [[((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21), Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)],
            [((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0), ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)]]


def cell_noise(d: dict, temp_k: float):
    """Chain noise correlation matrix / 4k of the cell from ngspice's NFmin, Rn, Γopt (referred to
    the circuit temperature temp_k): T·[[Rn, c*], [c, Rn·|Yopt|²]], c = <i v*>/4kT = (Fmin − 1)/2 − Rn·Yopt
    (i = i_u + Yc·v with Yc = (Fmin − 1)/(2Rn) − Yopt)."""
    fmin = 10 ** (np.real(d["NFmin"]) / 10)
    rn = np.real(d["Rn"])
    g = d["SOpt"]
    yopt = (1 - g) / (Z0 * (1 + g))
    c21 = (fmin - 1) / 2 - rn * yopt
    return [[temp_k * rn, temp_k * np.conj(c21)], [temp_k * c21, temp_k * rn * abs(yopt) ** 2]]


def lossy_cascade(d: dict, kinds, values, parts: dict | None = None, temp_c: float | None = None, r=None) -> dict:
    """S11, S21 (dB), NF (dB at T0, the rows' definition) and nf_sp (dB at the circuit temperature,
    as ngspice's .sp NF) of the lossy ladder + cell over d's frequencies.  parts: match_parts.yaml
    `parts` (None: ideal parts); temp_c: the corner's temperature (d's `temp_c`, else 27)."""
    parts = IDEAL_PARTS if parts is None else parts
    temp_c = d.get("temp_c", 27.0) if temp_c is None else temp_c
    tk = temp_c + 273.15
    f = np.real(d["frequency"])
    al, cl = ladder(kinds, values, f, parts, tk, r)
    (A, B), (C, D) = _mul(al, d["_abcd"] if "_abcd" in d else cell_abcd(d))
    cn = _mul(_mul(al, cell_noise(d, tk)), _herm(al))
    den = A + B / Z0 + C * Z0 + D
    s11 = (A + B / Z0 - C * Z0 - D) / den
    s21 = 2 / den
    n = np.real(cl[0][0] + cn[0][0] + Z0 * (cl[0][1] + cn[0][1] + cl[1][0] + cn[1][0]) + Z0 ** 2 * (cl[1][1] + cn[1][1]))
    return {"f_hz": f, "s11_db": 20 * np.log10(abs(s11)), "s21_db": 20 * np.log10(abs(s21)),
            "nf_db": 10 * np.log10(1 + n / (T0 * Z0)), "nf_sp_db": 10 * np.log10(1 + n / (tk * Z0))}


def figures(d: dict, kinds, values):
    """(S11, S21, NF at T0) for match.optimise: the parts of d's `_parts` (None: ideal); S11 less
    d's `_s11_allow` and S21 plus its `_s21_allow` (dB: how far a case's limit is relaxed)."""
    r = lossy_cascade(d, kinds, values, d.get("_parts"))
    return r["s11_db"] - d.get("_s11_allow", 0.0), r["s21_db"] + d.get("_s21_allow", 0.0), r["nf_db"]


def cell_data(views: dict | None = None, npts: int = 26, corners=None, tag: str = "match_parts",
              workers: int = 2) -> dict:
    """{(view, corner): sp data + temp_c} of the design's cell at every corner of spec/lna.yaml
    (or `corners`), each at the corner's IREF (its `bias` factor); views {name: netlist or None
    (the generated schematic)}, default the schematic only.  At most `workers` ngspice runs at
    a time (the machine is shared)."""
    chip = lb._chip(None)
    dsg = lb.design()
    params = LnaParams(**dsg["params"])
    spc = chip.spec["corners"]
    corners = list(corners or spc)
    out = {}
    for view, net in (views or {"sch": None}).items():
        for i in range(0, len(corners), workers):      # cell_twoport applies each corner's bias factor
            got = lm.cell_twoport(params, dsg["vcc"], corners=corners[i:i + workers], npts=npts,
                                  tag=f"{tag}_{view}", netlist=net,
                                  cell=None if net is None else cell_name(params.n))
            out.update({(view, c): {**d, "temp_c": float(spc[c]["temp"])} for c, d in got.items()})
    return {k: out[k] for k in sorted(out, key=lambda k: (k[0] != "sch", corners.index(k[1])))}


def _worst(r: dict) -> dict:
    return {"nf_db": float(r["nf_db"].max()), "s11_db": float(r["s11_db"].max()), "s21_db": float(r["s21_db"].min())}


def tolerance_sets(n: int, tol: float, draws: int, seed: int):
    """(corner scale sets: all 2^n combinations of 1 ± tol, Monte Carlo scale sets: uniform in ±tol)."""
    corners = np.array(list(itertools.product((1 - tol, 1 + tol), repeat=n)))
    mc = np.random.default_rng(seed).uniform(1 - tol, 1 + tol, size=(draws, n))
    return corners, mc


def evaluate(data: dict, kinds, values, parts: dict) -> dict:
    """Per (view, corner): worst over the band of NF (T0), S11, S21 with ideal parts, with lossy
    parts, the worst of the 2^n tolerance combinations (lossy) and the Monte Carlo's mean, σ and
    mean ± 3σ on the worse side (lossy); and the typ band curves (ideal, lossy, tolerance envelope)."""
    values = np.asarray(values, float)
    corners, mc = tolerance_sets(len(values), parts["tolerance"], parts["mc_draws"], parts["mc_seed"])
    ideal = {**parts, **IDEAL}
    out, curves = {}, {}
    for key, d in data.items():
        e = {"ideal": _worst(lossy_cascade(d, kinds, values, ideal)), "lossy": _worst(lossy_cascade(d, kinds, values, parts))}
        runs = [lossy_cascade(d, kinds, values * s, parts) for s in corners]
        w = [_worst(r) for r in runs]
        e["tolerance"] = {"nf_db": max(x["nf_db"] for x in w), "s11_db": max(x["s11_db"] for x in w),
                          "s21_db": min(x["s21_db"] for x in w)}
        m = [_worst(lossy_cascade(d, kinds, values * s, parts)) for s in mc]
        e["mc"] = {}
        for fig, sign in (("nf_db", 1), ("s11_db", 1), ("s21_db", -1)):
            x = np.array([r[fig] for r in m])
            e["mc"][fig] = {"mean": float(x.mean()), "std": float(x.std(ddof=1)) if len(x) > 1 else 0.0,
                            "bound_3s": float(x.mean() + sign * 3 * (x.std(ddof=1) if len(x) > 1 else 0.0))}
        out["/".join(key)] = e
        if key[1] == "typ":
            li, lo = lossy_cascade(d, kinds, values, ideal), lossy_cascade(d, kinds, values, parts)
            env = {fig: (np.min([r[fig] for r in runs], 0), np.max([r[fig] for r in runs], 0)) for fig in ("nf_db", "s11_db")}
            curves[key[0]] = {"f_hz": lo["f_hz"].tolist(),
                              **{f"{fig}_{m_}": r[fig].tolist() for m_, r in (("ideal", li), ("lossy", lo)) for fig in ("nf_db", "s11_db", "s21_db")},
                              **{f"{fig}_tol_{b}": env[fig][i].tolist() for fig in env for i, b in enumerate(("lo", "hi"))}}
    return {"cases": out, "curves": curves}


def summary(cases: dict) -> dict:
    """The table's figures of one network: NF at typ (worst over the views), S11 and S21 worst
    over every corner and view, for ideal / lossy / tolerance parts; MC NF typ mean + 3σ."""
    typ = {k: v for k, v in cases.items() if k.endswith("/typ")}
    s = {}
    for m in ("ideal", "lossy", "tolerance"):
        s[m] = {"nf_typ_db": max(v[m]["nf_db"] for v in typ.values()),
                "nf_all_db": max(v[m]["nf_db"] for v in cases.values()),
                "s11_worst_db": max(v[m]["s11_db"] for v in cases.values()),
                "s21_worst_db": min(v[m]["s21_db"] for v in cases.values())}
    s["mc"] = {"nf_typ_3s_db": max(v["mc"]["nf_db"]["bound_3s"] for v in typ.values()),
               "nf_typ_mean_db": max(v["mc"]["nf_db"]["mean"] for v in typ.values()),
               "s11_worst_3s_db": max(v["mc"]["s11_db"]["bound_3s"] for v in cases.values())}
    s["penalty_nf_typ_db"] = s["lossy"]["nf_typ_db"] - s["ideal"]["nf_typ_db"]
    return s


def describe(kinds, values) -> str:
    """'2.19 nH series L, 1.38 pF shunt C, ...' from the source towards IN."""
    out = []
    for k, v in zip(kinds, values):
        val = f"{v * 1e9:.3g} nH" if k.endswith("_l") else f"{v * 1e12:.3g} pF"
        out.append(f"{k.split('_')[0]} {k[-1].upper()} {val}")
    return ", ".join(out)


def series_l_nh(kinds, values) -> float:
    return sum(v for k, v in zip(kinds, values) if k == "series_l") * 1e9


def lossy_match_netlist(kinds, values, r) -> str:
    """Subckt `match a b` (a: 50 ohm side, b: IN) of the ladder with each part's series resistance
    r[i] (ohm, constant) as a resistor beside it: the same network as `ladder(..., r=r)`."""
    lines, node = [".subckt match a b"], "a"
    for i, (k, v) in enumerate(zip(kinds, values)):
        letter = "L" if k.endswith("_l") else "C"
        last = i == len(kinds) - 1
        if k.startswith("series"):
            nxt = "b" if last else f"n{i}"
            lines += [f"R{i} {node} x{i} {r[i]:.9g}", f"{letter}{i} x{i} {nxt} {v:.9g}"]
            node = nxt
        else:
            lines += [f"{letter}{i} {node} x{i} {v:.9g}", f"R{i} x{i} 0 {r[i]:.9g}"]
            if last:
                lines.append(f"Rshort{i} {node} b 1e-6")
    return "\n".join(lines + [".ends match"])


def validate_spice(kinds, values, parts: dict, npts: int = 11, tag: str = "match_parts_check",
                   corner: str = "typ") -> dict:
    """The lossy cascade against ngspice at `corner` (its IREF factor included) on the schematic: the same ladder with real
    resistors (each part's R at f_ref, held constant over the band) in front of the cell, by `.sp`
    (S11, S21, NF at circuit T) and `.noise` (NF at T0, as the rows).  Largest differences over
    the band, dB; S11 also as |S11| (linear) and as the band's worst (the row's figure): pointwise
    in dB it is ill-conditioned in the match's notches (a 1e-3 difference of |S11| is 0.2 dB at
    -24 dB), and ngspice differs from the cascade there by ~1e-4 per reactive part with ideal parts
    too (a 10 ohm resistor alone agrees to 1e-9)."""
    from ixla.sim.ngspice import run_many
    chip = lb._chip(None)
    dsg = lb.design()
    params = LnaParams(**dsg["params"])
    c = chip.spec["corners"][corner]
    fr = np.array([parts["f_ref_hz"]])
    r = [float(resistance(k, v, fr, parts)[0]) for k, v in zip(kinds, values)]
    d = cell_data(corners=[corner], npts=npts, tag=tag)[("sch", corner)]
    net = write(params.n, params.ic, outdir=BUILD / "cells" / f"{cell_name(params.n)}_{tag}",
                   **{k: v for k, v in params.__dict__.items() if k not in ("n", "ic")})
    band = [float(x) for x in chip.spec["band_hz"]]
    common = dict(netlist=net.resolve(), cell=cell_name(params.n), corner=lb.corner_block(c), temp=c["temp"],
                  **lb.dut(params, cell_name(params.n), dsg),
                  vcc=round(dsg["vcc"] * c["supply"], 4), iref=lb._iref(params, c), match=lossy_match_netlist(kinds, values, r),
                  fstart=band[0], fstop=band[1], npts=npts)
    sp, nz = run_many([("sp_lna.cir", f"{tag}_sp", dict(common, sweep="lin")),
                       ("noise_lna.cir", f"{tag}_noise", common)], workers=2)
    s, n = sp.data("sp"), nz.data("noise")
    model = lossy_cascade(d, kinds, values, parts, r=r)
    if not (np.allclose(s["frequency"], model["f_hz"]) and np.allclose(n["frequency"], model["f_hz"])):
        raise RuntimeError("validate_spice: the benches' frequencies differ from the cell data's")
    nf_noise = lb.nf_from_noise(n, c["temp"])
    s11 = 20 * np.log10(abs(s["S_1_1"]))
    return {"f_hz": model["f_hz"].tolist(), "r_ohm": r,
            "s11_db": float(np.abs(model["s11_db"] - s11).max()),
            "s11_worst_db": float(abs(model["s11_db"].max() - s11.max())),
            "s11_abs": float(np.abs(10 ** (model["s11_db"] / 20) - abs(s["S_1_1"])).max()),
            "s21_db": float(np.abs(model["s21_db"] - 20 * np.log10(abs(s["S_2_1"]))).max()),
            "nf_sp_db": float(np.abs(model["nf_sp_db"] - np.real(s["NF"])).max()),
            "nf_noise_db": float(np.abs(model["nf_db"] - nf_noise).max()),
            "model_nf_db": model["nf_db"].tolist(), "noise_nf_db": nf_noise.tolist(),
            "model_s11_db": model["s11_db"].tolist(), "sp_s11_db": (20 * np.log10(abs(s["S_1_1"]))).tolist()}


def fit(data: dict, kinds, cfg: dict, x0=None) -> tuple[list[float], float]:
    """Values of the ladder `kinds` minimising the worst typical NF with the lossy parts
    (match.optimise, from x0 or the stated values where the kinds are the stated ones, and
    fit.starts random points).  Held with ideal parts (the rows as signed off) and with the
    lossy parts at every (view, corner) of data: S11 <= fit.s11_max_db and S21 >= fit.s21_min_db,
    or the stated network's own figure there (with the same parts) where that is worse (the IREF
    window's slow end: spec/unmet.yaml); and with ideal parts the typical NF <= fit.nf_typ_max_db."""
    f = cfg["fit"]
    ideal = {**cfg["parts"], **IDEAL}
    st = networks(cfg)["stated"]
    cases, typ = {}, []
    for (view, cn), d in data.items():
        d = {**d, "_abcd": cell_abcd(d)}
        for model, parts in (("ideal", ideal), ("lossy", cfg["parts"])):
            w = _worst(lossy_cascade(d, st["kinds"], st["values"], parts))
            cases[(view, model, cn)] = {**d, "_parts": parts, "_s11_allow": max(0.0, w["s11_db"] - f["s11_max_db"]),
                                        "_s21_allow": max(0.0, f["s21_min_db"] - w["s21_db"])}
        if cn == "typ":
            typ.append(cases[(view, "ideal", cn)])
    if x0 is None and list(kinds) == list(st["kinds"]):
        x0 = st["values"]

    def nf_bound(v):
        return np.concatenate([f["nf_typ_max_db"] - lossy_cascade(d, kinds, v, ideal)["nf_db"] for d in typ])
    return lm.optimise(cases, list(kinds), f["s11_max_db"], f["s21_min_db"], f["seed"], f["starts"], x0=x0,
                       figures=figures, extra=nf_bound)


def run(views: dict | None = None, cfg: dict | None = None, validate: bool = False) -> dict:
    """Every network of match_parts.yaml and the stated one on the cell data: the results JSON."""
    t = time.time()
    cfg = cfg or load()
    data = cell_data(views)
    out = {"parts": cfg["parts"], "fit": cfg["fit"], "recommended": cfg.get("recommended", "stated"),
           "views": sorted({k[0] for k in data}),
           "corners": list(dict.fromkeys(k[1] for k in data)), "npts": len(next(iter(data.values()))["frequency"]),
           "networks": {}}
    for name, n in networks(cfg).items():
        ev = evaluate(data, n["kinds"], n["values"], cfg["parts"])
        out["networks"][name] = {"kinds": n["kinds"], "values": n["values"], "note": n.get("note", ""),
                                 "series_l_nh": series_l_nh(n["kinds"], n["values"]),
                                 "n_series_l": sum(k == "series_l" for k in n["kinds"]),
                                 "summary": summary(ev["cases"]), **ev}
    if validate:
        st = networks(cfg)["stated"]
        out["validation"] = validate_spice(st["kinds"], st["values"], cfg["parts"])
    out["seconds"] = round(time.time() - t, 1)
    return out


def table(res: dict) -> list[str]:
    """Markdown table of the networks (the datasheet's and the CLI's)."""
    L = ["| network | series L (nH) | ideal NF typ | ideal S11 worst | ideal S21 worst | lossy NF typ | "
         "lossy S11 worst | lossy S21 worst | ±tol NF typ worst | ±tol S11 worst | MC NF typ mean + 3σ |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, n in res["networks"].items():
        s = n["summary"]
        L.append(f"| {name}: {describe(n['kinds'], n['values'])} | {n['series_l_nh']:.2f} | "
                 f"{s['ideal']['nf_typ_db']:.3f} | {s['ideal']['s11_worst_db']:.2f} | {s['ideal']['s21_worst_db']:.2f} | "
                 f"{s['lossy']['nf_typ_db']:.3f} | {s['lossy']['s11_worst_db']:.2f} | {s['lossy']['s21_worst_db']:.2f} | "
                 f"{s['tolerance']['nf_typ_db']:.3f} | {s['tolerance']['s11_worst_db']:.2f} | {s['mc']['nf_typ_3s_db']:.3f} |")
    return L


def corner_table(res: dict, name: str) -> list[str]:
    """Markdown table of one network per corner (worst of the views): NF, S11 and S21 with ideal
    parts, lossy parts, the tolerance's worst and the Monte Carlo's mean ± 3σ (worse side)."""
    cases = res["networks"][name]["cases"]
    L = ["| corner | NF ideal | NF lossy | NF ±tol worst | NF MC mean + 3σ | S11 ideal | S11 lossy | S11 ±tol worst | "
         "S21 ideal | S21 lossy | S21 ±tol worst |", "|---|" + "---|" * 10]
    for cn in res["corners"]:
        e = [v for k, v in cases.items() if k.split("/", 1)[1] == cn]

        def w(m, fig):
            return (min if fig == "s21_db" else max)(x[m][fig] for x in e)
        mc = max(x["mc"]["nf_db"]["bound_3s"] for x in e)
        L.append(f"| {cn} | {w('ideal', 'nf_db'):.3f} | {w('lossy', 'nf_db'):.3f} | {w('tolerance', 'nf_db'):.3f} | {mc:.3f} | "
                 f"{w('ideal', 's11_db'):.2f} | {w('lossy', 's11_db'):.2f} | {w('tolerance', 's11_db'):.2f} | "
                 f"{w('ideal', 's21_db'):.2f} | {w('lossy', 's21_db'):.2f} | {w('tolerance', 's21_db'):.2f} |")
    return L


def plot(res: dict, png: Path, names=None) -> Path:
    """NF and S11 over the band at typ: ideal vs real parts vs the tolerance envelope, per network
    (default: the stated one and the recommended one)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = names or list(dict.fromkeys(["stated", res.get("recommended", "stated")]))
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    cols = ("tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple")
    view = "pex" if "pex" in res["views"] else res["views"][0]
    for name, col in zip(names, cols):
        c = res["networks"][name]["curves"][view]
        f = np.array(c["f_hz"]) / 1e9
        for a, fig_ in zip(ax, ("nf_db", "s11_db")):
            a.plot(f, c[f"{fig_}_ideal"], ":", color=col, label=f"{name} ideal")
            a.plot(f, c[f"{fig_}_lossy"], "-", color=col, label=f"{name} real parts")
            a.fill_between(f, c[f"{fig_}_tol_lo"], c[f"{fig_}_tol_hi"], color=col, alpha=.2, lw=0)
    p = res["parts"]
    ax[0].set(xlabel="GHz", title=f"NF (dB, T0), typ, {view}")
    ax[1].set(xlabel="GHz", title=f"S11 (dB), typ; band ±{p['tolerance'] * 100:g} % parts")
    rows = {r["id"]: r["limit"] for r in lb.spec()["rows"]}
    ax[0].axhline(rows["nf_typ"], color="k", lw=.8)
    ax[1].axhline(rows["s11"], color="k", lw=.8)
    for a in ax:
        a.grid(alpha=.3)
    ax[0].legend(fontsize=7, title=f"Q_L {p['q_l']:g}, Q_C {p['q_c']:g} at {p['f_ref_hz'] / 1e9:g} GHz", title_fontsize=7)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=70)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.blocks.lna.match_parts", description=__doc__.split("\n\n")[0])
    ap.add_argument("--pex", help="also the extracted netlist (e.g. build/cells/lna_n64/lna_n64.pex_red.spice)")
    ap.add_argument("--json", help=f"write the results here (e.g. {RESULTS})")
    ap.add_argument("--png", help="write the band plot here (e.g. docs/img/lna_match_parts.png)")
    ap.add_argument("--validate", action="store_true", help="also the lossy cascade vs ngspice at typ")
    ap.add_argument("--fit", help="a network of match_parts.yaml (its kinds, its `fit` settings, its values as a "
                                  "start) or comma-separated ladder kinds from the source: fit the values and print them")
    ap.add_argument("--x0", help="--fit: comma-separated start values (F, H) besides the random starts")
    for k in ("s11_max_db", "s21_min_db", "nf_typ_max_db"):
        ap.add_argument(f"--{k.replace('_', '-')}", type=float, help=f"--fit: override match_parts.yaml fit.{k}")
    a = ap.parse_args(argv)
    views = {"sch": None, **({"pex": Path(a.pex)} if a.pex else {})}
    cfg = load()
    if a.fit:
        known = cfg["networks"].get(a.fit)
        kinds = known["kinds"] if known else a.fit.split(",")
        if known:
            cfg["fit"].update(known.get("fit", {}))
        bad = [k for k in kinds if k not in KINDS]
        if bad:
            from ixla.errors import UsageError
            raise UsageError(f"--fit: unknown kind(s) {', '.join(bad)} (one of {', '.join(KINDS)})")
        cfg["fit"].update({k: getattr(a, k) for k in ("s11_max_db", "s21_min_db", "nf_typ_max_db")
                           if getattr(a, k) is not None})
        data = cell_data(views)
        x0 = [float(x) for x in a.x0.split(",")] if a.x0 else (known["values"] if known else None)
        v, cost = fit(data, kinds, cfg, x0=x0)
        print(f"# {'/'.join(kinds)}: lossy NF typ <= {cost:.3f} dB; fit {cfg['fit']}")
        print(f"  {{kinds: [{', '.join(kinds)}], values: [{', '.join(f'{x:.4g}' for x in v)}]}}")
        ev = evaluate(data, kinds, v, cfg["parts"])
        print(json.dumps(summary(ev["cases"]), indent=1))
        return 0
    res = run(views, cfg, validate=a.validate)
    print("\n".join(table(res)))
    for name in dict.fromkeys(["stated", res["recommended"]]):
        print(f"\n{name} per corner (worst of the views {', '.join(res['views'])}):")
        print("\n".join(corner_table(res, name)))
    if "validation" in res:
        v = res["validation"]
        print(f"validation (typ, sch): |dS11| {v['s11_db']:.4f} dB (worst in band {v['s11_worst_db']:.4f} dB, "
              f"|S11| {v['s11_abs']:.2e}), |dS21| {v['s21_db']:.4f} dB, "
              f"|dNF .sp| {v['nf_sp_db']:.4f} dB, |dNF .noise| {v['nf_noise_db']:.4f} dB")
    if a.json:
        p = Path(a.json)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(res, indent=1))
    if a.png:
        plot(res, Path(a.png))
    print(f"{res['seconds']} s")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.blocks.lna.match_parts", main))
