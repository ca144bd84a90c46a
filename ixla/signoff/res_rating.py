"""Current density and self-heating of the kit's poly resistors (rppd, rhigh, rsil), from an
operating point.

The rating (docs/lna_design.md, "Resistor self-heating and current density"): the kit's
process specification (the kit's "SG13G2 Process Specification", Rev. 1.2, 2023-12-20):

    rppd   IMRPPD  1.2 mA per µm of width   (§2.8, p. 11; 11 years at 105 °C)
    rhigh  IMRHIGH 0.6 mA per µm of width   (§2.9, p. 12; 11 years at 105 °C)
    rsil   no body rating: "limited by contacts" (§2.7, p. 10).  Ixla takes the contact rating
           JMAXCNT 0.3 mA per contact (§2.15, p. 16) per contact pitch (0.16 + 0.18 µm) of the
           head's contact bar, 0.88 mA/µm: an Ixla reading, not a kit figure.

The width is the drawn width `w` of the instance (the netlist's, which is the layout's).  The
thermal rise is the r3_cmc model's `dt_et` (its thermal node `dt`), non-zero only where the
instance carries `sw_et=1` (the kit's electrothermal switch, 0 by default).

The operating-point bench (benches/op_lna.cir) writes `show n : ibody dt_et power > res.txt`:
every OSDI device of the deck with those operating-point values; `resistors(netlist text)`
gives each kit resistor instance's model and drawn w, l.

    python -m ixla.signoff.res_rating build/results/lna_sch.json [...]   # exit 1 on a resistor over its rating
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

KINDS = ("rppd", "rhigh", "rsil")
SOURCE = "SG13G2 Process Specification Rev. 1.2"
# mA per µm of drawn width
RATING_MA_PER_UM = {"rppd": 1.2, "rhigh": 0.6, "rsil": 0.3 / (0.16 + 0.18)}
RATING_NAME = {"rppd": f"IMRPPD 1.2 mA/µm ({SOURCE}, §2.8)", "rhigh": f"IMRHIGH 0.6 mA/µm ({SOURCE}, §2.9)",
               "rsil": f"JMAXCNT 0.3 mA per 0.34 µm contact pitch ({SOURCE}, §2.7/§2.15; Ixla's reading)"}

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "meg": 1e6}


def _value(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[munpfk])?", s.strip().lower())
    if m is None:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SCALE[m.group(2) or ""]


def resistors(netlist_text: str) -> dict[str, dict]:
    """{instance name (lower case, e.g. 'xrc'): {model, w_um, l_um, sw_et}} of every kit poly
    resistor X line of a netlist (subcircuit bodies included; continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    out = {}
    for line in text.splitlines():
        w = line.split()
        if not w or not w[0][:1].lower() == "x":
            continue
        names = [t for t in w[1:] if "=" not in t]
        if not names or names[-1].lower() not in KINDS:
            continue
        prm = {k.lower(): v for k, v in (t.split("=", 1) for t in w[1:] if "=" in t)}
        lost = [k for k in ("w", "l") if k not in prm]
        if lost:
            raise ValueError(f"kit resistor {w[0]} has no {' or '.join(lost)}= in the netlist")
        out[w[0].lower()] = {"model": names[-1].lower(), "w_um": _value(prm["w"]) * 1e6,
                             "l_um": _value(prm["l"]) * 1e6, "sw_et": int(float(prm.get("sw_et", "0")))}
    return out


def with_self_heating(netlist_text: str) -> str:
    """The netlist with `sw_et=1` on every kit poly resistor X line that does not set it
    (e.g. an extracted netlist, which carries the devices as LVS sees them)."""
    def fix(m):
        line = m.group(0)
        toks = [t for t in line.split() if "=" not in t]
        if len(toks) < 2 or toks[-1].lower() not in KINDS or re.search(r"\bsw_et\s*=", line, re.I):
            return line
        return line + " sw_et=1"
    return re.sub(r"^[xX][^\n]*(?:\n\+[^\n]*)*", fix, netlist_text, flags=re.M)


def parse_show(text: str) -> dict[str, dict]:
    """{device name: {parameter: value}} of an ngspice `show ... > file` listing (blocks of
    columns: a `device` line, a `model` line, one line per parameter; '?' where a device has
    no such value).  A value that is no number is kept as its text (figures() refuses it
    for a resistor)."""
    out: dict[str, dict] = {}
    cols: list[str] = []
    for line in text.splitlines():
        w = line.split()
        if len(w) < 2:
            continue
        if w[0] == "device":
            cols = w[1:]
            for c in cols:
                out.setdefault(c, {})
        elif cols and len(w) == len(cols) + 1:
            for c, v in zip(cols, w[1:]):
                if w[0] == "model":
                    out[c]["model"] = v
                else:
                    try:
                        out[c][w[0]] = float(v)
                    except ValueError:
                        out[c][w[0]] = v
    return out


# the operating-point values of each resistor the bench's `show` lists, every one needed
OP_VALUES = ("ibody", "dt_et", "power")


def figures(show_text: str, netlist_text: str, prefix: str = "xdut.") -> dict:
    """Per kit resistor of the netlist (instances of the cell under `prefix`): current, current
    density against its rating, thermal rise; and the worst of each (the spec rows' figures)."""
    res = resistors(netlist_text)
    dev = parse_show(show_text)
    per = {}
    for inst, r in res.items():
        full = f"n.{prefix}{inst}.nr1"
        d = dev.get(full)
        if d is None:       # ngspice's listing cuts a long device name to its column (21 characters)
            cut = [k for k in dev if len(k) >= 20 and full.startswith(k)]
            d = dev[cut[0]] if len(cut) == 1 else None
        if d is None or "ibody" not in d:
            raise ValueError(f"no operating point of resistor {inst} (n.{prefix}{inst}.nr1) in the bench's listing"
                             + ("" if dev else " (the listing holds no device)"))
        for k in OP_VALUES:
            v = d.get(k)
            if not isinstance(v, float) or not math.isfinite(v):
                raise ValueError(f"resistor {inst} (n.{prefix}{inst}.nr1): " +
                                 (f"no {k} in the bench's listing" if v is None else f"{k} {v!r} is not a finite number"))
        i = abs(d["ibody"])
        j = i * 1e3 / r["w_um"]
        rating = RATING_MA_PER_UM[r["model"]]
        per[inst.upper()] = {
            "model": r["model"], "w_um": round(r["w_um"], 4), "l_um": round(r["l_um"], 4), "sw_et": r["sw_et"],
            "i_ma": i * 1e3, "j_ma_per_um": j, "rating_ma_per_um": rating, "j_ratio": j / rating,
            "dt_k": d["dt_et"], "power_mw": d["power"] * 1e3}
    if not per:
        raise ValueError("the netlist has no kit poly resistor")
    jw = max(per, key=lambda k: per[k]["j_ratio"])
    tw = max(per, key=lambda k: per[k]["dt_k"])
    return {"res_j_ratio_max": per[jw]["j_ratio"], "res_j_max_device": jw,
            "res_dt_max_k": per[tw]["dt_k"], "res_dt_max_device": tw,
            "res_self_heating": all(r["sw_et"] for r in per.values()), "resistors": per}


def over(per: dict) -> list[str]:
    """One line per resistor over its rating."""
    return [f"{name} ({r['model']}, w = {r['w_um']:g} µm): {r['i_ma']:.3f} mA = {r['j_ma_per_um']:.3f} mA/µm "
            f"> {r['rating_ma_per_um']:.3g} mA/µm ({RATING_NAME[r['model']]})"
            for name, r in per.items() if r["j_ratio"] > 1.0]


def report(results: dict) -> tuple[list[str], list[str]]:
    """(table lines, FAIL lines) of a benches' results file's corners."""
    lines, bad = [], []
    for cn, fig in results.items():
        per = fig.get("resistors")
        if not per:
            continue
        for name, r in sorted(per.items(), key=lambda kv: -kv[1]["j_ratio"]):
            lines.append(f"{cn:16s} {name:8s} {r['model']:5s} w={r['w_um']:6.3f} um  I={r['i_ma']:8.4f} mA  "
                         f"J={r['j_ma_per_um']:7.4f} mA/um ({100 * r['j_ratio']:5.1f} % of {r['rating_ma_per_um']:.3g})  "
                         f"dT={r['dt_k']:7.2f} K" + ("" if r["sw_et"] else "  (sw_et=0: no self-heating)"))
        bad += [f"{cn}: {x}" for x in over(per)]
    return lines, bad


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.signoff.res_rating",
                                 description="kit resistors' current density against the process spec's rating, "
                                             "and their self-heating, from benches' results (op bench)")
    ap.add_argument("results", nargs="+", help="build/results/<block>_<view>.json")
    a = ap.parse_args(argv)
    fails = 0
    for p in a.results:
        corners = json.loads(Path(p).read_text())["corners"]
        lines, bad = report(corners)
        if not lines:
            raise ValueError(f"{p}: no resistor operating points (re-run the op bench)")
        print(f"== {p}")
        for line in lines:
            print(line)
        for line in bad:
            print("FAIL", line)
        fails += len(bad)
    print(f"{fails} resistor(s) over the rating" if fails else "every resistor within its rating")
    return 1 if fails else 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.signoff.res_rating", main))
