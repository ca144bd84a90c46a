"""Check a compiled <cell>.va against the transistor-level array: |S21|, |Y21| and NF at 50 ohm
from ngspice's .sp (benches/sp_va_vs_hbt_array.cir, same bench for both), 0.5 to 3 GHz.
The reference is the layout netlist build/cells/<cell>/<cell>.spice when it exists, else N
parallel kit npn13G2 units.  Passes when every deviation is within LIMIT_DB."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ixla import BUILD
from ixla.kit import KitError
from ixla.sim.ngspice import SimError
from ixla.blocks.array import va as vaview

LIMIT_DB = 0.5
SWEEP = "lin 11 0.5e9 3e9"


@dataclass
class VaCheck:
    n: int
    ic: float
    vce: float
    reference: str
    f: np.ndarray
    s21_ref: np.ndarray
    s21_va: np.ndarray
    y21_ref: np.ndarray
    y21_va: np.ndarray
    nf_ref: np.ndarray
    nf_va: np.ndarray
    nf_va_phys: np.ndarray      # kit_rbp_noise = 0
    s11: tuple = ()             # (array, va) complex: input/output match, reported only
    s22: tuple = ()

    def dev(self) -> dict:
        return {"S21": float(np.max(np.abs(self.s21_va - self.s21_ref))),
                "Y21": float(np.max(np.abs(self.y21_va - self.y21_ref))),
                "NF": float(np.max(np.abs(self.nf_va - self.nf_ref)))}

    def dev_match(self) -> dict:
        """max |S11 va - S11 array| and same for S22 (vector difference, linear)."""
        return {k: float(np.max(np.abs(v[1] - v[0]))) for k, v in (("S11", self.s11),
                                                                     ("S22", self.s22))}

    @property
    def ok(self) -> bool:
        return all(v <= LIMIT_DB for v in self.dev().values())

    def table(self) -> str:
        head = (f"N={self.n}, IC={self.ic * 1e3:g} mA, VCE={self.vce:g} V (reference: "
                f"{self.reference})\n\n| f (GHz) | S21 array (dB) | S21 va (dB) | dS21 | "
                "Y21 array (dBS) | Y21 va (dBS) | dY21 | NF array (dB) | NF va (dB) | dNF | "
                "NF va, rbp noise off (dB) |\n|---|---|---|---|---|---|---|---|---|---|---|\n")
        rows = "".join(
            f"| {f / 1e9:.2f} | {a:.3f} | {b:.3f} | {b - a:+.3f} | {c:.3f} | {d:.3f} | {d - c:+.3f}"
            f" | {e:.3f} | {g:.3f} | {g - e:+.3f} | {h:.3f} |\n"
            for f, a, b, c, d, e, g, h in zip(self.f, self.s21_ref, self.s21_va, self.y21_ref,
                                              self.y21_va, self.nf_ref, self.nf_va,
                                              self.nf_va_phys))
        d = self.dev()
        tail = (f"\nmax |deviation|: S21 {d['S21']:.3f} dB, Y21 {d['Y21']:.3f} dB, NF "
                f"{d['NF']:.3f} dB (limit {LIMIT_DB} dB): {'PASS' if self.ok else 'FAIL'}; "
                f"input/output match: max |dS11| {self.dev_match()['S11']:.4f}, "
                f"max |dS22| {self.dev_match()['S22']:.4f} (vector difference)\n")
        return head + rows + tail


def _db(x):
    return 20 * np.log10(np.abs(x))


def check(n: int, ic: float | None = None, vce: float = 1.0, temp: float = 27.0,
          corner: str = "hbt_typ", osdi: Path | None = None, netlist=None) -> VaCheck:
    """Simulate reference array and compiled model; osdi None: extract and compile afresh
    into build/sim/va_check_<cell>/ (leaves build/cells alone).  netlist: the transistor-level
    array (default: the layout netlist if it exists, else N kit units)."""
    n = vaview.check_n(n)
    ic = vaview.default_ic(n) if ic is None else ic
    wd = BUILD / "sim" / f"va_check_{vaview.cell_name(n)}"
    if osdi is None:
        va, _ = vaview.write(n, ic, vce, temp, corner, outdir=wd / "model",
                             straps={None: "auto", "kit": "none"}.get(netlist, netlist))
        osdi = va.with_suffix(".osdi")
    source = netlist or ("layout" if vaview.layout_netlist(n) else "kit")
    op = vaview.operating_point(n, ic, vce, temp, corner, source, wd / "op")
    inc, name = vaview.dut(n, source)
    ref = vaview.sp_run(wd / "ref", inc, f"Xd c b 0 0 {name}", op["a_vbe"], vce, temp, corner,
                        sweep=SWEEP)
    mod = vaview.cell_name(n)
    out = {}
    for tag, extra in (("va", ""), ("va_phys", " kit_rbp_noise=0")):
        out[tag] = vaview.sp_run(wd / tag, f".model {mod}_va {mod}{extra}",
                                 f"Nva c b 0 0 {mod}_va", 0, 0, temp, corner,
                                 pre=f"pre_osdi {Path(osdi).resolve()}", sweep=SWEEP)
    return VaCheck(n, ic, vce, f"{n} kit units" if source == "kit" else ("layout netlist" if source == "layout" else f"netlist {source}"),
                   ref["frequency"].real, _db(ref["S_2_1"]), _db(out["va"]["S_2_1"]),
                   _db(ref["Y_2_1"]), _db(out["va"]["Y_2_1"]), ref["NF"].real,
                   out["va"]["NF"].real, out["va_phys"]["NF"].real,
                   (ref["S_1_1"], out["va"]["S_1_1"]), (ref["S_2_2"], out["va"]["S_2_2"]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, action="append", required=True)
    ap.add_argument("--ic", action="append", default=[], help="total IC per --n (e.g. 4m)")
    ap.add_argument("--vce", default="1.0")
    ap.add_argument("--osdi", default=None, help="use this compiled model (single --n)")
    ap.add_argument("--report", default=None, help="write the Markdown tables here")
    a = ap.parse_args(argv)
    text, ok = "", True
    try:
        if a.ic and len(a.ic) != len(a.n):
            raise ValueError("give one --ic per --n, or none (default 0.25 mA per unit)")
        ics = [vaview.parse_si(s) for s in a.ic] or [None] * len(a.n)
        for n, ic in zip(a.n, ics):
            r = check(n, ic, vaview.parse_si(a.vce), osdi=Path(a.osdi) if a.osdi else None)
            text += r.table() + "\n"
            ok &= r.ok
    except (ValueError, KitError, SimError) as e:
        print(f"ixla va-check: error: {e}", file=sys.stderr)
        return 2
    print(text, end="")
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(text)
    return 0 if ok else 1


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.blocks.array.va_check", main))
