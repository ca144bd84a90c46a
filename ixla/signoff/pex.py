"""RC extraction of a layout with kit devices (npn13G2, nmos, rppd, cmim) into an
ngspice-ready post-layout subcircuit.

Method (docs/extraction.md): klayout-pex's 2.5D engine in RC mode, run through
ixla/signoff/kpex_hbt.py in the Python 3.12 venv .venv-pex, which lets it take the
npn13G2 emitter window; kit devices stay black boxes (their SPICE models), the
interconnect becomes R (sheet resistance x squares, vias, contacts) and C (area,
fringe, coupling) elements between device-terminal, pin and internal nodes.
The result is rewritten as `.subckt <top> <schematic ports in schematic order>`.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ixla import BUILD, ROOT
from ixla.kit import KIT_NAME, KitError, kit_root

WRAPPER = Path(__file__).with_name("kpex_hbt.py")
PEX_VENV = ROOT / ".venv-pex"
SUBSTRATE_NETS = ("sub!", "VSUBS")   # kpex's names for the substrate node


class PexError(RuntimeError):
    """The extraction failed or its result does not fit the schematic."""


def kpex_python() -> Path:
    """The Python 3.12 that has klayout-pex ($IXLA_KPEX_PYTHON or .venv-pex/bin/python)."""
    exe = Path(os.environ.get("IXLA_KPEX_PYTHON", PEX_VENV / "bin" / "python"))
    if not exe.exists():
        raise KitError(f"klayout-pex Python not found at {exe}: run `make pex-venv`")
    return exe


def subckt_ports(cdl: str | Path, top: str) -> list[str]:
    """Port names of `.SUBCKT top ...` in a SPICE/CDL file, in order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(cdl).read_text())
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == top:
            return [p for p in w[2:] if "=" not in p]
    raise PexError(f"{cdl}: no .SUBCKT {top}")


def run_kpex(gds: Path, top: str, cdl: Path | None, run_dir: Path, timeout: float = 6 * 3600) -> Path:
    """Run kpex 2.5D RC (kit devices black-boxed) on gds/top; return its SPICE netlist.  Its threads:
    the CPUs this process may use (at most 4); the timeout is a safety stop for a hung run only."""
    from ixla.sim.ngspice import jobs
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / f"{top}.kpex.spice"
    if raw.exists():
        raw.unlink()
    cmd = [str(kpex_python()), str(WRAPPER), "extract", "--pdk", "ihp_sg13g2",
           "--gds", str(gds), "--cell", top, "--2.5D", "--mode", "RC", "--blackbox", "true",
           "--threads", str(min(4, jobs())),
           "--log-level", "warning",      # kpex otherwise prints every R and C (minutes on big cells)
           "--out-dir", str(run_dir), "--out-netlist", str(raw)]
    if cdl is not None:
        cmd += ["--schematic", str(cdl)]
    env = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT_NAME)
    try:
        p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PexError(f"kpex on {gds}:{top}: safety stop, still running after {timeout:.0f} s; no netlist kept") from None
    log = run_dir / "kpex_run.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not raw.is_file():
        errs = [l.strip() for l in (p.stdout + p.stderr).splitlines() if "ERROR" in l or "rror:" in l]
        raise PexError(f"kpex failed on {gds}:{top} (exit {p.returncode}): "
                       f"{'; '.join(errs[:3]) or 'no netlist written'} [log: {log}]")
    return raw


_BAD = re.compile(r"[^A-Za-z0-9_.!#]")


def _node(name: str) -> str:
    """ngspice-safe node name ('$' begins a comment in some ngspice contexts)."""
    return _BAD.sub("_", name.replace("$", "n"))


def stitch(raw_text: str, top: str, ports: list[str], substrate: str = "0") -> str:
    """Rewrite kpex's subckt as `.subckt top <ports>`: schematic port order, kpex's substrate
    node tied to `substrate` (a schematic port, or '0'), every other node made ngspice-safe."""
    text = re.sub(r"\n\+", " ", raw_text)
    header, body, ended = None, [], False
    for line in text.splitlines():
        w = line.split()
        if not w or line.startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            header = w
        elif w[0].lower() == ".ends":
            ended = True
            break
        elif header is not None:
            body.append(w)
    if header is None or len(header) < 2 or header[1] != top:
        raise PexError(f"kpex netlist has no .SUBCKT {top}" + ("" if raw_text.strip() else " (empty netlist)"))
    if not ended:
        raise PexError(f"kpex netlist: .SUBCKT {top} without .ENDS (netlist cut short?)")
    if not body:
        raise PexError(f"kpex netlist: .SUBCKT {top} has no element")
    kports = header[2:]
    missing = [p for p in ports if p not in kports]
    if missing:
        raise PexError(f"{top}: schematic port(s) {', '.join(missing)} not found in the layout "
                       f"(extracted ports: {', '.join(kports)}); every port needs a pin label")
    rename = {p: p for p in ports}
    for s in SUBSTRATE_NETS:
        if s not in rename:
            rename[s] = substrate
    used = set(rename.values())

    def node(n: str) -> str:
        if n not in rename:
            m = _node(n)
            while m in used:
                m += "_"
            rename[n] = m
            used.add(m)
        return rename[n]

    out = [f"* post-layout netlist of {top}: kpex 2.5D RC (ixla.signoff.pex); "
           f"kit devices + interconnect R and C", f".subckt {top} {' '.join(ports)}"]
    counts = {"X": 0, "R": 0, "C": 0}
    for w in body:
        kind = w[0][0].upper()
        if kind == "X" and len([t for t in w[1:] if "=" not in t]) >= 2:
            nodes = [t for t in w[1:] if "=" not in t]
            model, nodes = nodes[-1], nodes[:-1]
            params = [t for t in w[1:] if "=" in t]
            out.append(" ".join([_node(w[0])] + [node(n) for n in nodes] + [model] + params))
        elif kind in "RC" and len(w) >= 4:
            spice_value(w[3])                  # a value that does not parse: PexError
            out.append(" ".join([_node(w[0]), node(w[1]), node(w[2])] + w[3:]))
        else:
            raise PexError(f"kpex netlist line not understood: {' '.join(w)}")
        counts[kind] += 1
    out.append(f".ends {top}")
    out.insert(1, f"* {counts['X']} devices, {counts['R']} resistors, {counts['C']} capacitors")
    return "\n".join(out) + "\n"


def extract(gds: str | Path, top: str, cdl: str | Path | None = None, ports: list[str] | None = None,
            out: str | Path | None = None, substrate: str = "0") -> Path:
    """Extract R and C of the interconnect of gds/top; return the post-layout SPICE netlist.

    The subckt has the ports of `.SUBCKT top` in `cdl` (or `ports`), in that order, kit
    device instances (X lines for the kit's ngspice subckts npn13G2, sg13_lv_nmos, rppd,
    cap_cmim ...) and the parasitic R and C. kpex's substrate node goes to `substrate`.
    Written to `out` (default build/pex/<top>/<top>.pex.spice)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"no layout {gds}")
    if ports is None:
        if cdl is None:
            raise PexError("give the schematic (cdl) or the port list")
        ports = subckt_ports(cdl, top)
    run_dir = BUILD / "pex" / top
    t0 = time.monotonic()
    raw = run_kpex(gds, top, Path(cdl).resolve() if cdl else None, run_dir)
    text = stitch(raw.read_text(), top, list(ports), substrate)
    dest = Path(out) if out else run_dir / f"{top}.pex.spice"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text.replace("\n", f"\n* extraction time {time.monotonic() - t0:.1f} s\n", 1))
    return dest


# The interconnect RC corner of every extraction: kpex's ihp_sg13g2 process data (its tech
# file's layer and via resistances and capacitances) is the kit's typical ITF,
# libs.tech/parasitics/itf/sg13g2_typ.itf, the only one the kit ships; kpex takes no corner.
# Each spec states the RC its extracted view uses per corner (`rc`); check_rc holds the two
# together, tests/test_decks_vs_spec.py holds kpex's data against the ITF.
RC_CORNER = "typ"


def check_rc(spec: dict, corners: dict) -> None:
    """Refuse (one line) to run the extracted view at a corner (name -> the spec's corner) whose
    interconnect RC is not the extraction's (RC_CORNER)."""
    from ixla.errors import UsageError
    bad = [f"{n} (rc: {c.get('rc', 'not stated')})" for n, c in corners.items() if c.get("rc") != RC_CORNER]
    if bad:
        raise UsageError(f"spec {spec.get('_path', spec['block'])}: extracted view at {', '.join(bad)}: the extraction "
                         f"gives {RC_CORNER} RC only (kpex on the kit's sg13g2_{RC_CORNER}.itf)")


def itf_resistances(corner: str = "typ") -> dict[str, float]:
    """Sheet resistance (Ω/sq, CONDUCTOR RPSQ) and resistance per via (Ω, VIA RPV) by layer
    name, from the kit's interconnect tech file parasitics/itf/sg13g2_<corner>.itf."""
    itf = kit_root() / "libs.tech" / "parasitics" / "itf" / f"sg13g2_{corner}.itf"
    if not itf.is_file():
        raise KitError(f"kit tech file missing: {itf}")
    out = {}
    for m in re.finditer(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", itf.read_text(), re.M):
        v = re.search(r"\b(RPSQ|RPV)\s*=\s*([0-9.eE+-]+)", m.group(3))
        if v:
            out[m.group(2)] = float(v.group(2))
    return out


# ---- reading a post-layout netlist back (for checks and reports) ----

@dataclass
class Netlist:
    ports: list[str]
    devices: list[tuple[str, list[str], str, dict]] = field(default_factory=list)  # name, nodes, model, params
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    def device_count(self, model: str) -> int:
        """Devices of a model, each counted m times."""
        return sum(int(float(p.get("m", 1))) for _, _, mdl, p in self.devices if mdl == model)

    def node_net(self, node: str) -> str:
        """The net a node belongs to (kpex names nodes <net>.<node>.<layer>)."""
        return node.split(".")[0]

    def cap_between(self, net_a: str, net_b: str) -> float:
        """Total capacitance (F) between two nets, all their nodes summed."""
        return sum(c for a, b, c in self.capacitors
                   if {self.node_net(a), self.node_net(b)} == {net_a, net_b})

    def r_between(self, node_a: str, node_b: str) -> float:
        """Effective resistance (Ω) between two nodes of the resistor network (nodal analysis)."""
        nodes = sorted({n for a, b, _ in self.resistors for n in (a, b)})
        for n in (node_a, node_b):
            if n not in nodes:
                raise PexError(f"node {n} is on no resistor")
        idx = {n: i for i, n in enumerate(nodes)}
        g = np.zeros((len(nodes), len(nodes)))
        for a, b, r in self.resistors:
            i, j = idx[a], idx[b]
            y = 1.0 / max(r, 1e-9)
            g[i, i] += y
            g[j, j] += y
            g[i, j] -= y
            g[j, i] -= y
        ref = idx[node_b]
        keep = [i for i in range(len(nodes)) if i != ref]
        rhs = np.zeros(len(nodes))
        rhs[idx[node_a]] = 1.0
        v = np.linalg.lstsq(g[np.ix_(keep, keep)], rhs[keep], rcond=None)[0]
        return float(v[keep.index(idx[node_a])])


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


def spice_value(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgta])?[a-zA-Z]*", s.strip().lower())
    try:
        return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)
    except (AttributeError, ValueError):
        raise PexError(f"not a SPICE value: {s}") from None


_COUNTS = re.compile(r"^\*\s*(\d+) devices, (\d+) resistors, (\d+) capacitors")


def read(path: str | Path) -> Netlist:
    """Parse a netlist written by extract() (or reduced by ixla.signoff.reduce): its one
    `.subckt` up to `.ends`, X, R and C lines.  PexError (one line) on a missing or empty file,
    no `.subckt` or no `.ends` (a netlist cut short), a line that is no such element or whose
    value does not parse, an empty subckt, or counts that differ from the netlist's own
    `* N devices, N resistors, N capacitors` line."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"post-layout netlist missing: {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    nl, ended, stated = None, False, None
    for k, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("*"):
            m = _COUNTS.match(line.strip())
            if m and stated is None:
                stated = tuple(int(x) for x in m.groups())
            continue
        head = w[0].lower()
        if head == ".subckt":
            if nl is not None:
                raise PexError(f"{path}:{k}: a second .subckt (one post-layout subckt per file)")
            if len(w) < 2:
                raise PexError(f"{path}:{k}: .subckt without a name")
            nl = Netlist(ports=w[2:])
            continue
        if nl is None or ended:
            raise PexError(f"{path}:{k}: line {'after .ends' if ended else 'before .subckt'}: {line.strip()[:80]}")
        if head == ".ends":
            ended = True
            continue
        try:
            if head[0] == "x":
                nodes = [t for t in w[1:] if "=" not in t]
                if len(nodes) < 2:
                    raise ValueError("a device needs nodes and a model")
                params = dict(t.split("=", 1) for t in w[1:] if "=" in t)
                nl.devices.append((w[0], nodes[:-1], nodes[-1], params))
            elif head[0] in "rc" and len(w) >= 4 and "=" not in w[3]:
                (nl.resistors if head[0] == "r" else nl.capacitors).append((w[1], w[2], spice_value(w[3])))
            else:
                raise ValueError("not an X, R or C element")
        except (ValueError, PexError) as e:
            raise PexError(f"{path}:{k}: {e}: {line.strip()[:80]}") from None
    if nl is None:
        raise PexError(f"{path}: no .subckt" + (" (empty file)" if not text.strip() else ""))
    if not ended:
        raise PexError(f"{path}: .subckt without .ends (netlist cut short?)")
    got = (len(nl.devices), len(nl.resistors), len(nl.capacitors))
    if not any(got):
        raise PexError(f"{path}: the subckt has no element")
    if stated is not None and stated != got:
        raise PexError(f"{path}: {got[0]} devices, {got[1]} R, {got[2]} C read; its own line states "
                       f"{stated[0]}, {stated[1]}, {stated[2]} (lines lost?)")
    return nl


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.signoff.pex",
                                 description="RC-extract a layout into a post-layout SPICE subckt")
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--cdl", help="schematic netlist whose .SUBCKT <top> gives the port order")
    ap.add_argument("--ports", help="comma-separated port order, instead of --cdl")
    ap.add_argument("--out", help="output netlist (default build/pex/<top>/<top>.pex.spice)")
    ap.add_argument("--substrate", default="0", help="node for kpex's substrate net (default 0)")
    a = ap.parse_args(argv)
    ports = a.ports.split(",") if a.ports else None
    try:
        path = extract(a.gds, a.top, a.cdl, ports, a.out, a.substrate)
    except (PexError, KitError) as e:
        print(f"pex: {e}")
        return 2
    nl = read(path)
    print(f"{path}: {len(nl.devices)} devices, {len(nl.resistors)} R, {len(nl.capacitors)} C")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.signoff.pex", main))
