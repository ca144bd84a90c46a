"""One LNA of the `lna` family: its specification table and its design, as one object every
step of the flow takes (benches, match fit, layout, sign-off, views, datasheet sections).

    block   the spec's block name: `lna` (spec/lna.yaml, the hand-set design.yaml, cell lna_n<N>)
            or a chip served by this folder (spec/<chip>.yaml with `family: lna`, the generated
            design record designs/<chip>.yaml, cell <chip>_n<N>)
    spec    the validated table (ixla.check.spec)
    design  the validated design (ixla.blocks.lna.benches.design(): vcc, mc_seed, params, match,
            and for generated chips the bench frequencies and the generator's record)

Results go to build/results/<block>_<view>.json, cells to build/cells/<cell>/.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ixla import BUILD

HERE = Path(__file__).parent
DESIGN = HERE / "design.yaml"           # the hand-set lna_n64 (block `lna`)
DESIGNS = HERE / "designs"              # generated chips: designs/<block>.yaml
P1DB_HZ = 2e9                           # block `lna`: P1dB tone and MC noise frequencies
MC_HZ = (1.7e9, 1.8e9)


@dataclass
class Chip:
    block: str
    spec: dict
    design: dict
    design_path: Path

    @property
    def params(self):
        from ixla.blocks.lna.netlist import LnaParams
        return LnaParams(**self.design["params"])

    @property
    def n(self) -> int:
        return int(self.design["params"]["n"])

    @property
    def cell(self) -> str:
        from ixla.blocks.lna.netlist import cell_name
        return cell_name(self.n, self.block)

    @property
    def cell_dir(self) -> Path:
        return BUILD / "cells" / self.cell

    @property
    def band(self) -> list[float]:
        return [float(x) for x in self.spec["band_hz"]]

    @property
    def p1db_hz(self) -> float:
        return float(self.design.get("p1db_hz", P1DB_HZ))

    @property
    def mc_hz(self) -> tuple[float, float]:
        return tuple(float(x) for x in self.design.get("mc_hz", MC_HZ))

    def results(self, view: str) -> Path:
        return BUILD / "results" / f"{self.block}_{view}.json"

    def row(self, rid: str) -> dict | None:
        return next((r for r in self.spec["rows"] if r["id"] == rid), None)


def design_path(block: str) -> Path:
    return DESIGN if block == "lna" else DESIGNS / f"{block}.yaml"


def load(block: str = "lna", spec_path: Path | None = None, design: Path | dict | None = None,
         record: bool = True) -> Chip:
    """The chip named `block` (its spec under spec/ unless `spec_path`); its design from
    `design` (a path or an already validated dict) or its design file.  record=False: the spec
    without its PVT matrix's recorded worst corners (ixla.check.spec.load), only for the long
    form that runs the matrix and writes that record."""
    from ixla.check import spec as spec_mod
    from ixla.blocks.lna.benches import design as load_design
    sp = spec_mod.load(block, spec_path, record=record) if spec_path is None else \
        spec_mod.load(path=spec_path, record=record)
    block = sp["block"]
    if isinstance(design, dict):
        return Chip(block, sp, design, design_path(block))
    path = Path(design) if design is not None else design_path(block)
    if not path.is_file():
        raise FileNotFoundError(f"no design for {block}: {path} (generate it: ixla lna --spec spec/{block}.yaml)")
    return Chip(block, sp, load_design(path), path)


def chips() -> list[str]:
    """Every block with a spec under spec/ served by this folder (`lna` and the chips)."""
    from ixla.check import spec as spec_mod
    from ixla.schema import read_yaml
    out = []
    for b in spec_mod.blocks():
        d = read_yaml(spec_mod.SPEC / f"{b}.yaml")
        if isinstance(d, dict) and d.get("family", b) == "lna":
            out.append(b)
    return out
