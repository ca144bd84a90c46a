"""The B-bit flash converter `adc_b<B>` (B = 4, 5, 6; issue 13): netlists (SPICE for ngspice,
CDL for the kit's LVS), hierarchical, from the leaf cells of issue 12.

Blocks (docs/adc_converter.md):
  two ladders     adc_ladder_b<B>_...: A from VRN (bottom) to VRP, B from VRP to VRN, so that
                  slice k finds t_k = VRN + k LSB_se on A and t_(N-k) on B in its own row
  N - 1 slices    adc_slice_<comp>: the comparator (adc_comp_*), its ten trim bits (write-only
                  static bits `bit6t` on the word line WL = NOR(PA, PB) of two predecoded
                  lines and the bit lines BL/BLB), and a flip-flop that synchronises its
                  decision at the next rising edge (a full period of regeneration: the
                  metastability row)
  control         adc_ctrl_b<B>: the trim-load shift register (SDI/SCK -> SDO, 10 data bits
                  + B address bits), the bit-line drivers, the address predecoders gated by
                  SWE, and the clock buffers CLK -> CKC (comparators) and CLK -> CKS
                  (synchronising flip-flops and the encoder's registers)
  encoder         adc_enc_b<B> (bubble-correcting majority, Gray, binary, registered)

Latency: the comparators sample at rising edge n, the slice flip-flops take the decision at
edge n+1, the encoder registers the code at edge n+2: D is valid t_cq after edge n+2.

Trim load (foreground calibration, docs/adc_converter.md): shift the word b_(M-1) .. b_0 into SDI
(b_(M-1) first, one bit per rising SCK edge; M = 10 + B): bits 0..4 set TP0..TP4, 5..9
TN0..TN4 of the slice whose index (1 .. 2^B - 1) is in bits 10.. (LSB first); then pulse SWE
high: that slice's ten bits take the bit lines.  SDO is the last stage (the word read back).
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import yaml

from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.blocks.adc import ladder as LAD

DESIGN = Path(__file__).with_name("converter.yaml")
BITS = (4, 5, 6)


@lru_cache(maxsize=1)
def design() -> dict:
    return yaml.safe_load(DESIGN.read_text())


def check_b(b) -> int:
    if isinstance(b, bool) or not isinstance(b, int) or b not in BITS:
        raise ValueError(f"b (resolution) must be one of {BITS}, got {b!r}")
    return b


def cell_name(b: int) -> str:
    return f"adc_b{check_b(b)}"


def n_slices(b: int) -> int:
    return 2 ** check_b(b) - 1


def trim_bits() -> int:
    return int(design()["trim_bits"])


def addr_split(b: int) -> tuple[int, int]:
    """(bits of the low predecoder, bits of the high one): ceil(B/2), floor(B/2)."""
    lo = (check_b(b) + 1) // 2
    return lo, b - lo


def ports(b: int) -> list[str]:
    return (["VIP", "VIN", "VRP", "VRN", "CLK", "SDI", "SCK", "SWE", "SDO"]
            + [f"D{j}" for j in range(check_b(b))] + ["VDD", "VSS"])


# ---------------------------------------------------------------- leaf cells used
def ladder_params(b: int) -> dict:
    d = design()["ladder"]
    z = d[check_b(b)]
    return dict(b=b, r_seg=float(z["r_seg"]), kind=d["kind"], l=float(z["l"]),
                pitch_um=float(comp.design_data()["layout"]["slice_pitch"]), n_dummy=int(d["n_dummy"]))


def ladder_name(b: int) -> str:
    return LAD.ladder_name(**ladder_params(b))


def logic_specs() -> dict:
    """Gate specs of the slice logic and the control block, by role."""
    lg = design()["logic"]
    ck = design()["clock"]
    u = ck["unit"]
    sp = {
        "bit": G.bit6t(**lg["bit"]),
        "wl": G.nor2(**lg["wl"]),
        "sync": G.dff(**lg["sync"]),
        "inv": G.inv(**lg["drv"]),
        "nand2": G.nandn(2, **lg["nand"]),
        "nand3": G.nandn(3, **lg["nand"]),
        "nand4": G.nandn(4, **lg["nand"]),
        "ckc": G.clkbuf(tuple(ck["ckc"]), u["wn"], u["wp"]),
        "cks": G.clkbuf(tuple(ck["cks"]), u["wn"], u["wp"]),
    }
    return sp


@lru_cache(maxsize=1)
def logic_template() -> G.Template:
    return G.template_for(list(logic_specs().values()))


def gname(role: str) -> str:
    """Cell name of a logic gate (spec name + the row template)."""
    return G.cell_name(logic_specs()[role], logic_template())


def slice_name() -> str:
    return f"adc_slice_{comp.cell_name()}"


def slice_ports() -> list[str]:
    nt = trim_bits()
    return (["VIP", "VIN", "VRP", "VRN", "CLK", "CKS", "PA", "PB"] + [f"BL{i}" for i in range(nt)]
            + [f"BLB{i}" for i in range(nt)] + ["T", "VDD", "VSS"])


def ctrl_name(b: int) -> str:
    return f"adc_ctrl_b{check_b(b)}"


def ctrl_ports(b: int) -> list[str]:
    lo, hi = addr_split(b)
    nt = trim_bits()
    return (["CLK", "SDI", "SCK", "SWE", "SDO", "CKC", "CKS"] + [f"BL{i}" for i in range(nt)]
            + [f"BLB{i}" for i in range(nt)] + [f"PN{v}" for v in range(2 ** lo)]
            + [f"QN{u}" for u in range(2 ** hi)] + ["VDD", "VSS"])


# ---------------------------------------------------------------- instance lists
def _gate_line(inst: str, role: str, conn: dict) -> str:
    sp = logic_specs()[role]
    nets = [conn[p] for p in sp.inputs + sp.outputs] + [conn.get("vdd", "VDD"), conn.get("vss", "VSS")]
    return f"{inst} {' '.join(nets)} {gname(role)}"


def slice_insts() -> list[tuple[str, str, dict]]:
    """(instance, role, pin -> net) of the slice's logic (the comparator is Xc)."""
    nt = trim_bits()
    out = [("Xw", "wl", {"a": "PA", "b": "PB", "y": "WL"}),
           ("Xs", "sync", {"d": "OUTP", "clk": "CKS", "q": "T"})]
    for i in range(nt):
        out.append((f"Xb{i}", "bit", {"wl": "WL", "bl": f"BL{i}", "blb": f"BLB{i}", "q": f"TR{i}"}))
    return out


def trim_net(i: int) -> str:
    return f"TR{i}"


def slice_text() -> str:
    """Subckt of one slice (hierarchical: X-instances of the comparator and gate cells)."""
    p = comp.design()
    nt = trim_bits()
    h = nt // 2
    trims = [trim_net(i) for i in range(nt)]            # TP0..4 = TR0..4, TN0..4 = TR5..9
    L = [f"* {slice_name()}: comparator + {nt} trim bits + synchronising flip-flop, written by ixla",
         f".subckt {slice_name()} {' '.join(slice_ports())}",
         f"Xc VIP VIN VRP VRN CLK {' '.join(trims[:h])} {' '.join(trims[h:])} OUTP OUTN VDD VSS "
         f"{comp.cell_name(p)}"]
    if p.trim_bits != h:
        raise ValueError(f"comparator has {p.trim_bits} trim bits per side, the converter stores {h}")
    L += [_gate_line(i, r, c) for i, r, c in slice_insts()]
    L.append(f".ends {slice_name()}")
    return "\n".join(L) + "\n"


def ctrl_insts(b: int) -> list[tuple[str, str, dict]]:
    """(instance, role, pin -> net) of the control block, in placement order."""
    lo, hi = addr_split(b)
    nt = trim_bits()
    m = nt + b
    out = [("Xckc", "ckc", {"a": "CLK", "y": "CKC"}), ("Xcks", "cks", {"a": "CLK", "y": "CKS"})]
    for i in range(m):
        out.append((f"Xr{i}", "sync", {"d": "SDI" if i == 0 else f"r{i - 1}", "clk": "SCK",
                                       "q": "SDO" if i == m - 1 else f"r{i}"}))
    reg = [f"r{i}" for i in range(m - 1)] + ["SDO"]
    for i in range(nt):
        out.append((f"Xdb{i}", "inv", {"a": reg[i], "y": f"BLB{i}"}))
        out.append((f"Xd{i}", "inv", {"a": f"BLB{i}", "y": f"BL{i}"}))
    addr = reg[nt:]
    for j in range(b):
        out.append((f"Xa{j}", "inv", {"a": addr[j], "y": f"an{j}"}))

    def lit(j, bit):
        return addr[j] if bit else f"an{j}"
    for v in range(2 ** lo):
        ins = [lit(j, (v >> j) & 1) for j in range(lo)]
        out.append((f"Xp{v}", f"nand{lo}", {**{f"a{i}": x for i, x in enumerate(ins)}, "y": f"PN{v}"}))
    for u in range(2 ** hi):
        ins = [lit(lo + j, (u >> j) & 1) for j in range(hi)] + ["SWE"]
        out.append((f"Xq{u}", f"nand{hi + 1}", {**{f"a{i}": x for i, x in enumerate(ins)}, "y": f"QN{u}"}))
    return out


def ctrl_text(b: int) -> str:
    L = [f"* {ctrl_name(b)}: trim-load shift register, bit-line drivers, predecoders, clock buffers",
         f".subckt {ctrl_name(b)} {' '.join(ctrl_ports(b))}"]
    L += [_gate_line(i, r, c) for i, r, c in ctrl_insts(b)]
    L.append(f".ends {ctrl_name(b)}")
    return "\n".join(L) + "\n"


def slice_nets(b: int, k: int) -> dict:
    """Top-level nets of slice k's pins."""
    lo, _ = addr_split(b)
    nt = trim_bits()
    d = {"VIP": "VIP", "VIN": "VIN", "VRP": f"ta{k}", "VRN": f"tb{k}", "CLK": "CKC", "CKS": "CKS",
         "PA": f"PN{k % 2 ** lo}", "PB": f"QN{k >> lo}", "T": f"th{k}", "VDD": "VDD", "VSS": "VSS"}
    d.update({f"BL{i}": f"BL{i}" for i in range(nt)})
    d.update({f"BLB{i}": f"BLB{i}" for i in range(nt)})
    return d


def core_name(b: int) -> str:
    return f"adc_core_b{check_b(b)}"


def core_ports(b: int) -> list[str]:
    """The column: ladders and slices.  Its nets to the control block and the encoder are
    ports (CKC, CKS, bit lines, predecoded lines, the thermometer outputs th<k>)."""
    lo, hi = addr_split(b)
    nt = trim_bits()
    return (["VIP", "VIN", "VRP", "VRN", "CKC", "CKS"] + [f"BL{i}" for i in range(nt)]
            + [f"BLB{i}" for i in range(nt)] + [f"PN{v}" for v in range(2 ** lo)]
            + [f"QN{u}" for u in range(2 ** hi)] + [f"th{k}" for k in range(1, n_slices(b) + 1)] + ["VDD", "VSS"])


def core_text(b: int) -> str:
    n = 2 ** check_b(b)
    lad = ladder_name(b)
    taps_a = " ".join(f"ta{k}" for k in range(1, n))
    taps_b = " ".join(f"tb{k}" for k in range(1, n))
    L = [f"* {core_name(b)}: two reference ladders and {n - 1} slices, written by ixla",
         f".subckt {core_name(b)} {' '.join(core_ports(b))}",
         f"XLA VRP VRN {taps_a} VSS {lad}",
         f"XLB VRN VRP {taps_b} VSS {lad}"]
    for k in range(1, n):
        nets = slice_nets(b, k)
        L.append(f"Xs{k} {' '.join(nets[p] for p in slice_ports())} {slice_name()}")
    L.append(f".ends {core_name(b)}")
    return "\n".join(L) + "\n"


def top_text(b: int) -> str:
    n = 2 ** check_b(b)
    L = [f"* {cell_name(b)}: {b}-bit flash ADC, written by ixla (docs/adc_converter.md)",
         f".subckt {cell_name(b)} {' '.join(ports(b))}",
         f"Xcore {' '.join(core_ports(b))} {core_name(b)}"]
    cp = {p: p for p in ctrl_ports(b)}
    L.append(f"Xctl {' '.join(cp[p] for p in ctrl_ports(b))} {ctrl_name(b)}")
    enc = {**{f"t{k}": f"th{k}" for k in range(1, n)}, "clk": "CKS",
           **{f"d{j}": f"D{j}" for j in range(b)}, "vdd": "VDD", "vss": "VSS"}
    L.append(f"Xenc {' '.join(enc[p] for p in E.ports(b))} {E.cell_name(b)}")
    L.append(f".ends {cell_name(b)}")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- whole netlists
def _gate_subckts(form: str) -> str:
    tm = logic_template()
    out, seen = [], set()
    for role, sp in logic_specs().items():
        name = G.cell_name(sp, tm)
        if name in seen:
            continue
        seen.add(name)
        t = G.cdl_text(sp) if form == "cdl" else G.spice_text(sp)
        out.append(G._renamed(t, sp.name, name))
    return "".join(out)


def _upper(text: str) -> str:
    return "\n".join(l.replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS") for l in text.splitlines()) + "\n"


def netlist(b: int, form: str = "spice") -> str:
    """The whole hierarchical netlist of adc_b<B>: SPICE (form='spice', X-instances of the kit's
    models) or CDL (form='cdl', M/R elements for the kit's LVS)."""
    if form not in ("spice", "cdl"):
        raise ValueError(f"form must be 'spice' or 'cdl', got {form!r}")
    p = comp.design()
    lp = ladder_params(b)
    own = top_text(b) + core_text(b) + ctrl_text(b) + slice_text()      # the top cell first
    parts = [_upper(own) if form == "cdl" else own,
             comp.cdl(p) if form == "cdl" else comp.spice(p),
             LAD.cdl_text(**lp) if form == "cdl" else LAD.spice_text(**lp),
             _gate_subckts(form),
             E.cdl_text(b) if form == "cdl" else E.spice_text(b)]
    return "\n".join(parts)


def spice(b: int) -> str:
    return netlist(b, "spice")


def cdl(b: int) -> str:
    return netlist(b, "cdl")


def device_count(b: int) -> int:
    """Transistors and resistors of the flattened converter."""
    import re
    text = netlist(b, "cdl")
    subs, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT":
            cur = w[1]
            subs[cur] = []
        elif w[0].upper() == ".ENDS":
            cur = None
        elif cur is not None:
            subs[cur].append(w)

    @lru_cache(maxsize=None)
    def count(name):
        c = 0
        for w in subs[name]:
            if w[0][0].upper() == "X":
                pos = [t for t in w if "=" not in t]
                c += count(pos[-1])
            elif re.match(r"[MRCQ]", w[0], re.I):
                c += 1
        return c
    return count(cell_name(b))
