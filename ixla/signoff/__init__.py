"""Sign-off wrappers around the kit's DRC and LVS runners (any GDS, top cell and netlist)."""
