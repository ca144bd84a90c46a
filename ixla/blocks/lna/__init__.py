"""The single-stage cascode LNA lna_n<N> (README.md in this folder)."""


def make_vars() -> dict:
    """Design values the Makefile needs, read by the design's own loader."""
    from ixla.blocks.lna.benches import design
    return {"LNA_DESIGN_N": design()["params"]["n"]}
