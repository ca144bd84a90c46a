"""Clocked comparator of the flash ADC, `adc_comp_*`: a differential-difference double-tail
comparator (Schinkel et al., ISSCC 2007, first stage with four inputs) with an output SR latch.
One function of the design parameters returns the SPICE subckt (X-instances of the kit's
sg13_lv_nmos / sg13_lv_pmos) and the CDL (M-elements, as the kit's LVS reads them).

Pins (this order): VIP VIN VRP VRN CLK OUTP OUTN VDD VSS
    OUTP = 1 when (VIP - VIN) > (VRP - VRN) at the rising CLK edge; OUTP/OUTN hold the decision
    (full swing) until the next rising edge.  CLK high: evaluate; CLK low: reset.

Topology (docs/adc_comparator.md):
  first stage, dynamic integrator (tail M0 on CLK; fn, fp reset to VDD by M5/M6 while CLK low)
    M1 fn VIP cs   M4 fn VRN cs      -> fn falls faster when VIP + VRN > VIN + VRP
    M2 fp VIN cs   M3 fp VRP cs
  second stage, latch (tail M7 on clkb = CLK inverted in the cell by M14/M15)
    M8/M9 pmos and M10/M11 nmos cross-coupled on lp/ln; M12 (gate fn) resets lp, M13 (gate fp)
    resets ln while CLK is low and releases them as fn/fp fall: the faster side rises.
  latch buffers M24..M27: lpb = not lp, lnb = not ln (their input load does not depend on the
    held output: no decision memory)
  output SR latch of two NAND2: OUTP = NAND(lpb, OUTN), OUTN = NAND(lnb, OUTP)
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import yaml

from ixla.layout.leafkit import rules, snap

def pins(trim_bits: int = 4) -> tuple:
    """Port order of the subckt."""
    return (("VIP", "VIN", "VRP", "VRN", "CLK") + tuple(f"TP{k}" for k in range(trim_bits))
            + tuple(f"TN{k}" for k in range(trim_bits)) + ("OUTP", "OUTN", "VDD", "VSS"))
DESIGN = Path(__file__).with_name("comparator.yaml")
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass
class CompParams:
    """Design values (µm); defaults are read from comparator.yaml by `design()`."""
    w_in: float = 8.0
    l_in: float = 1.0
    ng_in: int = 4
    w_tail: float = 4.0
    ng_tail: int = 2
    w_rst: float = 1.0
    w_ltail: float = 4.0
    ng_ltail: int = 2
    w_lp: float = 1.0
    ng_lp: int = 1
    w_ln: float = 1.0
    ng_ln: int = 1
    w_lin: float = 1.0
    w_invp: float = 2.0
    w_invn: float = 1.0
    w_invlp: float = 1.0
    w_invln: float = 0.5
    w_srp: float = 1.0
    w_srn: float = 1.0
    l_tail: float = 0.13
    l_lat: float = 0.13
    l_dig: float = 0.13
    w_trim: float = 0.15
    l_trim: float = 4.0
    trim_bits: int = 4


def design_data() -> dict:
    return yaml.safe_load(DESIGN.read_text())


def design(**over) -> CompParams:
    """The design values of comparator.yaml, with keyword overrides."""
    names = {f.name for f in fields(CompParams)}
    d = dict(design_data()["params"])
    bad = sorted(set(over) - names)
    if bad:
        raise ValueError(f"unknown comparator parameter(s): {', '.join(bad)}")
    d.update(over)
    return check(CompParams(**{k: (int(v) if k.startswith("ng") or k == "trim_bits" else float(v)) for k, v in d.items()}))


def check(p: CompParams) -> CompParams:
    """Clear one-line errors on sizes the kit cannot draw."""
    r = rules()
    for f in fields(p):
        v = getattr(p, f.name)
        if f.name.startswith("ng") or f.name == "trim_bits":
            if int(v) != v or v < 1:
                raise ValueError(f"{f.name} must be a positive integer, got {v}")
        elif not v > 0:
            raise ValueError(f"{f.name} must be positive, got {v}")
    for w, ng in (("w_in", "ng_in"), ("w_tail", "ng_tail"), ("w_ltail", "ng_ltail"), ("w_lp", "ng_lp"),
                  ("w_ln", "ng_ln")):
        wf = getattr(p, w) / getattr(p, ng)
        if abs(snap(wf) - wf) > 1e-6:
            raise ValueError(f"{w}/{ng} = {wf:g} um is off the 5 nm grid")
    for f in fields(p):
        if f.name.startswith("w_"):
            ng = getattr(p, "ng_" + f.name[2:], 1)
            if getattr(p, f.name) / ng < r["Act_a"] - 1e-9 or abs(snap(getattr(p, f.name)) - getattr(p, f.name)) > 1e-6:
                raise ValueError(f"{f.name} = {getattr(p, f.name):g} um: finger below the kit minimum "
                                 f"{r['Act_a']} um or off the 5 nm grid")
        if f.name.startswith("l_") and getattr(p, f.name) < r["Gat_a"] - 1e-9:
            raise ValueError(f"{f.name} = {getattr(p, f.name):g} um below the kit minimum {r['Gat_a']} um")
    return p


@dataclass
class Mos:
    name: str                 # without the element letter: 'M1'
    kind: str                 # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float                  # µm, total
    l: float
    ng: int = 1
    role: str = ""

    @property
    def nets(self) -> tuple:
        return (self.d, self.g, self.s, self.b)

    def params(self) -> dict:
        return {"w": f"{snap(self.w):g}u", "l": f"{snap(self.l):g}u", "ng": self.ng}

    def spice(self, mm: bool = True) -> str:
        ps = " ".join(f"{k}={v}" for k, v in self.params().items())
        return f"X{self.name} {' '.join(self.nets)} {MODELS[self.kind]} {ps}" + ("" if mm else " mm_ok=0")

    def cdl(self) -> str:
        ps = " ".join(f"{k}={v}" for k, v in self.params().items())
        return f"{self.name} {' '.join(self.nets)} {MODELS[self.kind]} {ps} m=1"


def devices(p: CompParams) -> list[Mos]:
    """Every transistor of the comparator, in schematic order."""
    li, ld = p.l_in, p.l_dig
    return [
        Mos("M1", "n", "fn", "VIP", "cs", "VSS", p.w_in, li, p.ng_in, "input VIP"),
        Mos("M2", "n", "fp", "VIN", "cs", "VSS", p.w_in, li, p.ng_in, "input VIN"),
        Mos("M3", "n", "fp", "VRP", "cs", "VSS", p.w_in, li, p.ng_in, "input VRP"),
        Mos("M4", "n", "fn", "VRN", "cs", "VSS", p.w_in, li, p.ng_in, "input VRN"),
        Mos("M0", "n", "cs", "CLK", "VSS", "VSS", p.w_tail, p.l_tail, p.ng_tail, "first-stage tail"),
        Mos("M5", "p", "fn", "CLK", "VDD", "VDD", p.w_rst, ld, 1, "reset fn"),
        Mos("M6", "p", "fp", "CLK", "VDD", "VDD", p.w_rst, ld, 1, "reset fp"),
        Mos("M7", "p", "ls", "clkb", "VDD", "VDD", p.w_ltail, ld, p.ng_ltail, "latch tail"),
        Mos("M8", "p", "lp", "ln", "ls", "VDD", p.w_lp, p.l_lat, p.ng_lp, "latch pmos"),
        Mos("M9", "p", "ln", "lp", "ls", "VDD", p.w_lp, p.l_lat, p.ng_lp, "latch pmos"),
        Mos("M10", "n", "lp", "ln", "VSS", "VSS", p.w_ln, p.l_lat, p.ng_ln, "latch nmos"),
        Mos("M11", "n", "ln", "lp", "VSS", "VSS", p.w_ln, p.l_lat, p.ng_ln, "latch nmos"),
        Mos("M12", "n", "lp", "fn", "VSS", "VSS", p.w_lin, p.l_lat, 1, "latch input (fn)"),
        Mos("M13", "n", "ln", "fp", "VSS", "VSS", p.w_lin, p.l_lat, 1, "latch input (fp)"),
        Mos("M14", "p", "clkb", "CLK", "VDD", "VDD", p.w_invp, ld, 1, "clock inverter"),
        Mos("M15", "n", "clkb", "CLK", "VSS", "VSS", p.w_invn, ld, 1, "clock inverter"),
        Mos("M24", "p", "lpb", "lp", "VDD", "VDD", p.w_invlp, ld, 1, "latch buffer lp"),
        Mos("M25", "n", "lpb", "lp", "VSS", "VSS", p.w_invln, ld, 1, "latch buffer lp"),
        Mos("M26", "p", "lnb", "ln", "VDD", "VDD", p.w_invlp, ld, 1, "latch buffer ln"),
        Mos("M27", "n", "lnb", "ln", "VSS", "VSS", p.w_invln, ld, 1, "latch buffer ln"),
        Mos("M16", "p", "OUTP", "lpb", "VDD", "VDD", p.w_srp, ld, 1, "NAND OUTP"),
        Mos("M17", "p", "OUTP", "OUTN", "VDD", "VDD", p.w_srp, ld, 1, "NAND OUTP"),
        Mos("M18", "n", "OUTP", "lpb", "x1", "VSS", p.w_srn, ld, 1, "NAND OUTP"),
        Mos("M19", "n", "x1", "OUTN", "VSS", "VSS", p.w_srn, ld, 1, "NAND OUTP"),
        Mos("M20", "p", "OUTN", "lnb", "VDD", "VDD", p.w_srp, ld, 1, "NAND OUTN"),
        Mos("M21", "p", "OUTN", "OUTP", "VDD", "VDD", p.w_srp, ld, 1, "NAND OUTN"),
        Mos("M22", "n", "OUTN", "lnb", "x2", "VSS", p.w_srn, ld, 1, "NAND OUTN"),
        Mos("M23", "n", "x2", "OUTP", "VSS", "VSS", p.w_srn, ld, 1, "NAND OUTN"),
    ] + [Mos(f"MT{side}{k}", "n", f"T{side}{k}", node, f"T{side}{k}", "VSS", p.w_trim * 2 ** k, p.l_trim,
             _trim_ng(p.w_trim * 2 ** k),
             f"offset trim bit {k}: MOS capacitor on {node}, switched off when T{side}{k} is high")
         for side, node in (("P", "fp"), ("N", "fn")) for k in range(p.trim_bits)]


TRIM_FINGER = 1.2      # µm, widest finger of a trim capacitor


def _trim_ng(w: float) -> int:
    return max(1, int(-(-round(w / TRIM_FINGER, 6) // 1)))


def _fmt(x: float) -> str:
    return f"{snap(x):g}".replace(".", "p")


def cell_name(p: CompParams | None = None) -> str:
    """adc_comp_w<w_in>_l<l_in>; a design differing elsewhere from comparator.yaml gets a hash."""
    p = p or design()
    base = f"adc_comp_w{_fmt(p.w_in)}_l{_fmt(p.l_in)}"
    ref = design(w_in=p.w_in, l_in=p.l_in)
    if asdict(ref) != asdict(p):
        import hashlib
        h = hashlib.sha1(repr(sorted(asdict(p).items())).encode()).hexdigest()[:6]
        base += f"_{h}"
    return base


def _header(p: CompParams, kind: str) -> list[str]:
    return [f"* {cell_name(p)} ({kind}): DD double-tail comparator + SR latch, generated by "
            "ixla.blocks.adc.comparator",
            "* " + " ".join(f"{k}={v:g}" for k, v in asdict(p).items()),
            f"* pins: {' '.join(pins(p.trim_bits))}"]


def spice(p: CompParams | None = None, mismatch_in: set | None = None) -> str:
    """SPICE subckt text (X-instances of the kit's MOS subckts).  For the offset budget only,
    `mismatch_in` (a set of device names such as {'M1', 'M2'}) keeps the kit's mismatch on those
    devices and switches it off (mm_ok=0) on every other one."""
    p = p or design()
    name = cell_name(p)
    lines = _header(p, "spice") + [f".subckt {name} {' '.join(pins(p.trim_bits))}"]
    lines += [m.spice(mismatch_in is None or m.name in mismatch_in) for m in devices(p)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cdl(p: CompParams | None = None) -> str:
    """CDL (LVS) text of the same circuit: M-elements."""
    p = p or design()
    name = cell_name(p)
    lines = _header(p, "cdl") + [f".SUBCKT {name} {' '.join(pins(p.trim_bits))}"]
    lines += [m.cdl() for m in devices(p)]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def input_area(p: CompParams | None = None) -> float:
    """W*L of one input device (µm²)."""
    p = p or design()
    return p.w_in * p.l_in
