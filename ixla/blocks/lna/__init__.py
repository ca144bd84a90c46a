"""The single-stage cascode LNA lna_n<N> (README.md in this folder)."""


def make_vars() -> dict:
    """Design values the Makefile needs, read by the design's own loader."""
    from ixla.blocks.lna.benches import design
    from ixla.blocks.lna.netlist import LnaParams, pins
    p = LnaParams(**design()["params"])
    return {"LNA_DESIGN_N": p.n, "LNA_DESIGN_PINS": " ".join(pins(p))}
