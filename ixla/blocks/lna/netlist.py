"""Transistor-level netlist of the single-stage cascode LNA `lna_n<N>` (SPICE and CDL).

One function of its parameters, `lna_netlist(n, ic, ...)`, returns the SPICE subckt text; the
CDL form (LVS element letters, per the kit notes, "DRC and LVS") comes from the same device list.
Every element is a kit device: npn13G2 (Nx=1 units, le=0.9u we=0.07u), sg13_lv_nmos, rppd/rhigh/rsil, cap_cmim.
The input match is external (benches, `match_netlist`); nothing ideal is inside the cell.

Topology (docs/lna_design.md):
    Q1   input array, N units:        C=x1   B=IN    E=GND
    Q2   cascode array, NC units:     C=col  B=vcas  E=x1
    RC   collector load (rppd)        VCC - col
    RF + CF  shunt feedback (rppd + cmim)   col - fb - IN
    COUT output coupling (cmim)       col - OUT
    ROUT OUT to GND (rppd): DC path of OUT, damps the output below the band (stability)
    RD1/RD2 + CD  cascode base divider and decoupling (rppd, cmim)
    bias: IREF (sourced by the chip's bias generator) -> MN1 (diode nmos) -> QR1 (HBT diode,
          base through RBR1 = N*RB like QREF),
          MN2 (gate = IREF node, same size as MN1) -> QREF (1 unit); the equal VGS+VBE stacks
          force I(QREF) = IREF.  Q1 mirrors QREF through RB (rhigh) into IN; QREF's base sees
          RBREF = N*RB so the base-current drops match.  CB decouples the bias node.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, asdict
from pathlib import Path

from ixla import BUILD

UNIT = "le=0.9u we=0.07u Nx=1"
RSH = {"rppd": 260.0, "rhigh": 1360.0, "rsil": 7.0}      # ohm/sq, res_typ (cornerRES.lib)
RZ = {"rppd": 35e-6, "rhigh": 0.0, "rsil": 4.5e-6}         # ohm*m head resistance (rzspec)
CMIM_F_PER_M2 = 1.5e-3                                     # cap_carea 1.5 fF/um^2 (cap_typ)
CMIM_MAX_SIDE = 75.0                                       # um; larger caps are split (m>1)


def _um(x: float) -> str:
    """A length in metres as a kit parameter string on the 5 nm grid ('1.235u')."""
    v = round(x * 1e6 / 0.005) * 0.005
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass
class Device:
    """One kit device: name without prefix letter, kind, nodes, kit parameters."""
    name: str
    kind: str            # npn | nmos | res | cap
    nodes: tuple
    model: str
    params: dict = field(default_factory=dict)
    value: float = 0.0   # nominal R or C, for documentation
    sim: dict = field(default_factory=dict)   # simulator-only parameters (sw_et): SPICE, never the CDL

    def spice(self) -> str:
        # the kit's cap_cmim of its mismatch library (capacitors_mod_mismatch.lib) has no `m`
        # parameter: an m=1 there stops ngspice ("5 formal but 6 actual params")
        prm = {k: v for k, v in self.params.items() if not (self.kind == "cap" and k == "m" and v == 1)}
        prm.update(self.sim)
        p = " ".join(f"{k}={v}" for k, v in prm.items())
        return f"X{self.kind[0].upper()}{self.name} {' '.join(self.nodes)} {self.model} {p}"

    def cdl(self) -> str:
        p = " ".join(f"{k}={v}" for k, v in self.params.items())
        letter = {"npn": "Q", "nmos": "M", "res": "R", "cap": "C", "dio": "D"}[self.kind]
        nodes = list(self.nodes)      # HBT substrate on GND: the layout's substrate is the GND net
        return f"{letter}{self.name} {' '.join(nodes)} {self.model} {p}"


def resistor(name: str, a: str, b: str, r: float, model: str = "rppd", w: float = 1e-6,
             sub: str = "GND") -> Device:
    """Kit poly resistor of nominal value r: l from sheet and head resistance at width w."""
    l = (r - 2 * RZ[model] / w) * w / RSH[model]
    if l < 0.5e-6:
        raise ValueError(f"{name}: {r:.1f} ohm too small for {model} at w={w*1e6:g} um")
    return Device(name, "res", (a, b, sub), model, {"w": _um(w), "l": _um(l), "m": 1}, r)


def resistor_chain(name: str, a: str, b: str, r: float, model: str = "rhigh", w: float = 1e-6,
                   lmax: float = 60e-6, sub: str = "GND") -> list[Device]:
    """Resistor r from a to b as k equal series pieces, each at most lmax long (the layout stands
    resistors upright in the device row: a long bias resistor would set the cell's height)."""
    l = (r - 2 * RZ[model] / w) * w / RSH[model]
    k = max(1, math.ceil(l / lmax))
    if k == 1:
        return [resistor(name, a, b, r, model, w, sub)]
    nodes = [a] + [f"{b}_{i}" for i in range(1, k)] + [b]
    return [resistor(f"{name}{chr(ord('a') + i)}", nodes[i], nodes[i + 1], r / k, model, w, sub) for i in range(k)]


def capacitor(name: str, a: str, b: str, c: float) -> Device:
    """Kit MIM capacitor of about c (square plates, split into m equal squares above 75 um)."""
    m = max(1, math.ceil(c / (CMIM_F_PER_M2 * 1e-12 * CMIM_MAX_SIDE ** 2)))
    side = math.sqrt(c / m / (CMIM_F_PER_M2 * 1e-12)) * 1e-6
    return Device(name, "cap", (a, b), "cap_cmim", {"w": _um(side), "l": _um(side), "m": m}, c)


def hbt_array(name: str, n: int, c: str, b: str, e: str, sub: str = "GND") -> list[Device]:
    """N parallel npn13G2 Nx=1 units (what the kit's LVS extracts as one device with m=N)."""
    return [Device(f"{name}_{i}", "npn", (c, b, e, sub), "npn13G2",
                   {"le": "0.9u", "we": "0.07u", "Nx": 1}) for i in range(n)]


def diode(name: str, anode: str, cathode: str, model: str, w: float, l: float) -> Device:
    """Kit antenna diode: dantenna (n+ in the substrate: the anode is the substrate's net) or
    dpantenna (p+ in an n-well: the cathode is the well's net), w x l of junction."""
    if model not in ("dantenna", "dpantenna"):
        raise ValueError(f"{name}: diode model {model!r} is not dantenna or dpantenna")
    return Device(name, "dio", (anode, cathode), model, {"w": _um(w), "l": _um(l)})


def nmos(name: str, d: str, g: str, s: str, b: str, w: float, l: float, ng: int = 1) -> Device:
    return Device(name, "nmos", (d, g, s, b), "sg13_lv_nmos", {"w": _um(w), "l": _um(l), "ng": ng})


FLAGS = ("res_self_heating", "split_gnd", "esd")
OPTIONAL_ZERO = ("rbref", "iref_a", "cdec", "rdec", "rcasb", "rsn", "csn")      # 0: the element is left out
# ESD diodes (docs/lna_design.md, ESD): a junction of ESD_W x ESD_L um, perimeter 30 um for the
# 1 kV HBM target (0.67 A) at the kit's 2 kV reference of 1.33 A per 58 um of junction perimeter
ESD_W, ESD_L = 14.0e-6, 1.0e-6
CLAMP_STAGES = 6           # forward p+/n-well diodes VCC -> GNDB: 0.46 V each at 1.1 x VCC


@dataclass
class LnaParams:
    """Design values of lna_n<N> (defaults: the chosen design, docs/lna_design.md)."""
    n: int = 8                 # input array units
    ic: float = 6e-3           # A, input-device collector current (IREF = ic / n)
    nc: int = 8                # cascode array units
    rc: float = 150.0          # ohm, collector load
    wrc: float = 4e-6          # m, collector load width (carries IC)
    rf: float = 600.0          # ohm, shunt feedback
    cf: float = 2e-12          # F, feedback DC block
    cout: float = 4e-12        # F, output coupling
    rout: float = 2e3          # ohm, OUT to GND: DC path and low-frequency damping (mu > 1 at 50 MHz)
    rb: float = 4e3            # ohm, base bias resistor of Q1
    rd1: float = 8e3           # ohm, cascode divider VCC-vcas
    rd2: float = 10e3          # ohm, cascode divider vcas-GND
    cd: float = 3e-12          # F, cascode-base decoupling
    cb: float = 2e-12          # F, bias-node decoupling
    rm2: float = 800.0         # ohm, drain resistor of MN2 (keeps lv nmos VDS within 1.2 V)
    wm: float = 10e-6          # m, mirror nmos width
    lm: float = 0.5e-6         # m, mirror nmos length
    ngm: int = 2               # mirror nmos fingers
    wrh: float = 1e-6          # m, width of the rhigh bias resistors (RB, RBR1, RBREF)
    rbref: float = 0.0         # ohm, base resistors of QR1/QREF (0: n*rb, full base-current match)
    iref_a: float = 0.0        # A, reference current into IREF (0: ic/n)
    # the kit's electrothermal resistor model (sw_et=1 on every rppd/rhigh/rsil, SPICE only:
    # LVS compares w, l, m); the HBTs' self-heating is on by the kit's default (selft=1)
    res_self_heating: bool = False
    # tape-out form (docs/lna_design.md, package, grounds, decoupling and ESD): the input array's
    # emitters on their own ground pin GNDRF, every other return and the substrate on GNDB
    split_gnd: bool = False
    esd: bool = False          # kit antenna diodes on IN, OUT, IREF, between the grounds, VCC clamp string
    cdec: float = 0.0          # F, VCC-GNDB decoupling (cmim; 0: none)
    rdec: float = 0.0          # ohm, in series with cdec (damping; 0: none)
    rcasb: float = 0.0         # ohm, in series with the cascode base (stability; 0: none)
    rsn: float = 0.0           # ohm, output snubber OUT - csn - GNDB (stability; 0: none)
    csn: float = 0.0           # F, its capacitor

    def __post_init__(self):
        from ixla.blocks.array.layout import MAX_N
        for k in ("n", "nc", "ngm"):
            v = getattr(self, k)
            if isinstance(v, bool) or not isinstance(v, int) or not 1 <= v <= MAX_N:
                raise ValueError(f"LNA parameter {k} must be an integer 1..{MAX_N}, got {v!r}")
        for k in FLAGS:
            if not isinstance(getattr(self, k), bool):
                raise ValueError(f"LNA parameter {k} must be true or false, got {getattr(self, k)!r}")
        if self.esd and not self.split_gnd:
            raise ValueError("LNA parameter esd needs split_gnd (the diodes' returns are GNDRF and GNDB)")
        if self.rdec and not self.cdec:
            raise ValueError("LNA parameter rdec needs cdec (it damps the decoupling capacitor)")
        if bool(self.rsn) != bool(self.csn):
            raise ValueError("LNA parameters rsn and csn go together (the output snubber)")
        for k, v in vars(self).items():
            if k in FLAGS:
                continue
            if k not in ("n", "nc", "ngm") and (not isinstance(v, (int, float)) or not v >= 0
                                                 or (v == 0 and k not in OPTIONAL_ZERO)):
                raise ValueError(f"LNA parameter {k} must be a positive number, got {v!r}")

    @property
    def iref(self) -> float:
        return self.iref_a or self.ic / self.n

    @property
    def rbr(self) -> float:
        return self.rbref or self.rb * self.n


def devices(p: LnaParams) -> list[Device]:
    g = "GNDB" if p.split_gnd else "GND"            # bias, feedback and substrate returns
    grf = "GNDRF" if p.split_gnd else "GND"         # the input array's emitters
    vb = "vcasb" if p.rcasb else "vcas"             # the cascode's base behind rcasb
    d = []
    d += hbt_array("Q1", p.n, "x1", "IN", grf, sub=g)
    d += hbt_array("Q2", p.nc, "col", vb, "x1", sub=g)
    if p.rcasb:
        d.append(resistor("RCB", "vcas", vb, p.rcasb, model="rsil", w=1e-6, sub=g))
    d.append(resistor("RC", "VCC", "col", p.rc, w=p.wrc, sub=g))
    d.append(resistor("RF", "col", "fb", p.rf, w=2e-6, sub=g))
    d.append(capacitor("CF", "fb", "IN", p.cf))
    d.append(capacitor("COUT", "col", "OUT", p.cout))
    d.append(resistor("ROUT", "OUT", g, p.rout, sub=g))
    d.append(resistor("RD1", "VCC", "vcas", p.rd1, sub=g))
    d.append(resistor("RD2", "vcas", g, p.rd2, sub=g))
    d.append(capacitor("CD", "vcas", g, p.cd))
    # bias: stacked nmos mirror + HBT diodes
    d.append(nmos("N1", "IREF", "IREF", "nr", g, p.wm, p.lm, p.ngm))
    d += resistor_chain("RBR1", "nr", "br1", p.rbr, w=p.wrh, sub=g)
    d += hbt_array("QR1", 1, "nr", "br1", g, sub=g)
    d.append(resistor("RM2", "VCC", "dm2", p.rm2, sub=g))
    d.append(nmos("N2", "dm2", "IREF", "nb", g, p.wm, p.lm, p.ngm))
    d += resistor_chain("RBREF", "nb", "bref", p.rbr, w=p.wrh, sub=g)
    d += hbt_array("QREF", 1, "nb", "bref", g, sub=g)
    d.append(capacitor("CB", "nb", g, p.cb))
    d.append(resistor("RB", "nb", "IN", p.rb, model="rhigh", w=p.wrh, sub=g))
    if p.rsn:
        d.append(resistor("RSN", "OUT", "snx", p.rsn, model="rsil", w=2e-6, sub=g))
        d.append(capacitor("CSN", "snx", g, p.csn))
    if p.cdec:
        top = "cdx" if p.rdec else "VCC"
        if p.rdec:
            d.append(resistor("RDEC", "VCC", top, p.rdec, model="rsil", w=4e-6, sub=g))
        d.append(capacitor("CDEC", top, g, p.cdec))
    if p.esd:
        # each signal pin: n+ diode from the substrate (negative strike), p+ diode to VCC
        # (positive strike, on through the clamp string); the two grounds back to back
        # OUT sits at 0 V DC (ROUT and the 50 ohm load): its down diode is a p+/n-well one, p+ on
        # GNDB and the well on OUT (the well's junction to the substrate is a second down path);
        # an n+ diode there is forward-biased by the output swing's negative peaks, where the
        # kit's dantenna model (700 ns transit time, fitted in reverse only) stops the transient
        for pin in ("IN", "OUT", "IREF"):
            d.append(diode(f"{pin}N", g, pin, "dpantenna" if pin == "OUT" else "dantenna", ESD_W, ESD_L))
            d.append(diode(f"{pin}P", pin, "VCC", "dpantenna", ESD_W, ESD_L))
        d.append(diode("GN", g, grf, "dantenna", ESD_W, ESD_L))
        d.append(diode("GP", grf, g, "dpantenna", ESD_W, ESD_L))
        nodes = ["VCC"] + [f"cl{i}" for i in range(1, CLAMP_STAGES)] + [g]
        for i in range(CLAMP_STAGES):
            d.append(diode(f"CL{i + 1}", nodes[i], nodes[i + 1], "dpantenna", ESD_W, ESD_L))
    if p.res_self_heating:
        for x in d:
            if x.kind == "res":
                x.sim["sw_et"] = 1
    return d


PINS = ("IN", "OUT", "VCC", "GND", "IREF")
PINS_SPLIT = ("IN", "OUT", "VCC", "GNDRF", "GNDB", "IREF")


def pins(p: LnaParams) -> tuple[str, ...]:
    """The cell's pins in .subckt order: GND, or GNDRF (the input array's emitters) and GNDB
    (every other return and the substrate) with split grounds."""
    return PINS_SPLIT if p.split_gnd else PINS


def cell_name(n: int, block: str = "lna") -> str:
    """lna_n<N> for the block `lna`; <chip>_n<N> for a chip of the lna family (its own design)."""
    return f"{block}_n{n}"


def _header(p: LnaParams, kind: str, name: str) -> list[str]:
    return [f"* {name} ({kind}): single-stage cascode LNA, generated by ixla.blocks.lna.netlist",
            f"* N={p.n} IC={p.ic*1e3:g} mA NC={p.nc} RC={p.rc:g} RF={p.rf:g} IREF={p.iref*1e6:g} uA"
            + (" resistor self-heating (sw_et=1)" if p.res_self_heating and kind == "spice" else ""),
            f"* pins: {' '.join(pins(p))}; IREF is sourced by the chip's bias generator"]


def lna_netlist(n: int = 8, ic: float = 6e-3, block: str = "lna", **kw) -> str:
    """SPICE subckt text of <block>_n<n> biased for collector current ic (A) in the input array."""
    p = LnaParams(n=n, ic=ic, **kw)
    name = cell_name(n, block)
    lines = _header(p, "spice", name) + [f".subckt {name} {' '.join(pins(p))}"]
    lines += [d.spice() for d in devices(p)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def lna_cdl(n: int = 8, ic: float = 6e-3, block: str = "lna", **kw) -> str:
    """CDL (LVS) form of the same circuit: Q/M/R/C element letters."""
    p = LnaParams(n=n, ic=ic, **kw)
    name = cell_name(n, block)
    lines = _header(p, "cdl", name) + [f".SUBCKT {name} {' '.join(pins(p))}"]
    lines += [d.cdl() for d in devices(p)]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write(n: int = 8, ic: float = 6e-3, outdir: Path | None = None, block: str = "lna", **kw) -> Path:
    """Write build/cells/<block>_n<n>/<block>_n<n>.spice and .cdl; return the .spice path."""
    name = cell_name(n, block)
    out = Path(outdir or BUILD / "cells" / name)
    out.mkdir(parents=True, exist_ok=True)
    sp = out / f"{name}.spice"
    sp.write_text(lna_netlist(n, ic, block, **kw))
    (out / f"{name}.cdl").write_text(lna_cdl(n, ic, block, **kw))
    return sp
