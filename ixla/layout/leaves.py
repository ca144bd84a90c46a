"""Registry of Ixla's leaf cells (current mirror, poly resistor, MIM capacitor) and a writer
of their views: GDS (layout) and CDL (the LVS schematic made from the same parameters).

    python -m ixla.layout.leaves OUTDIR KIND [key=value ...]
writes OUTDIR/<name>.gds and OUTDIR/<name>.cdl and prints <name>.
"""
import sys
from pathlib import Path

from ixla.layout import capacitor, nmos_mirror, resistor

# kind -> (cell generator, CDL subckt writer, name function)
GENERATORS = {
    "nmos_mirror": (nmos_mirror.nmos_mirror, nmos_mirror.mirror_cdl, nmos_mirror.mirror_name),
    "resistor": (resistor.resistor, resistor.resistor_subckt, resistor.resistor_name),
    "capacitor": (capacitor.capacitor, capacitor.cap_subckt, capacitor.cap_name),
}


def ports(leaf: str, **params) -> tuple:
    """The declared pinout of leaf cell `leaf` with `params` (its .SUBCKT order)."""
    if leaf == "nmos_mirror":
        return nmos_mirror.ports(params.get("split_sources", False))
    return {"resistor": resistor.PORTS, "capacitor": capacitor.PORTS}[leaf]


def write_leaf(leaf: str, outdir, **params) -> tuple[Path, Path, str]:
    """Build leaf cell `leaf` (a GENERATORS key) with `params`; write <name>.gds and <name>.cdl into outdir."""
    gen, cdl, name_of = GENERATORS[leaf]
    name = name_of(**params)
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    cell = gen(**params)
    gds, net = out / f"{name}.gds", out / f"{name}.cdl"
    cell.write(str(gds))
    net.write_text(cdl(**params))
    return gds, net, name


def _value(v: str):
    if v.lower() in ("true", "false"):
        return v.lower() == "true"
    for t in (int, float):
        try:
            return t(v)
        except ValueError:
            pass
    return v


def main(argv=None) -> int:
    a = sys.argv[1:] if argv is None else argv
    if len(a) < 2 or a[1] not in GENERATORS:
        print(f"usage: python -m ixla.layout.leaves OUTDIR {{{'|'.join(GENERATORS)}}} [key=value ...]",
              file=sys.stderr)
        return 2
    params = dict(kv.split("=", 1) for kv in a[2:])
    _, _, name = write_leaf(a[1], a[0], **{k: _value(v) for k, v in params.items()})
    print(name)
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.layout.leaves", main))
