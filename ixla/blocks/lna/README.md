# lna — single-stage cascode LNA, 0.5–3 GHz (`lna_n<N>`)

An npn13G2 common-emitter input array of N units (`hbt_array_n<N>`) under an npn13G2 cascode,
resistive shunt feedback, rppd/rhigh load and bias resistors, MIM capacitors and an
sg13_lv_nmos/HBT current mirror fed by IREF.  The external input match (ideal, stated values)
is design data too.  Specification: `spec/lna.yaml`; datasheet: `docs/datasheet.md`.

**Pins** (`.subckt lna_n<N> IN OUT VCC GND IREF`): IN RF input (AC-coupled by the external
network), OUT RF output (50 Ω, AC-coupled on chip), VCC supply (2.5 V), GND ground and
substrate, IREF bias reference current sourced into the pin (IC/N).

| file | what |
|---|---|
| `design.yaml` | the chosen design: N, IC, cascode, feedback, load, bias, match, MC seed |
| `netlist.py` | SPICE (X-instances of kit devices) and CDL of `lna_n<N>` from `LnaParams` |
| `benches.py` | runs sp/noise/op/P1dB/MC benches at the spec's corners; reducers → `build/results/lna_<view>.json` |
| `layout.py` | the whole cell drawn from the same device list (arrays, mirror, resistors, caps, routing) |
| `signoff.py` | layout JSON (DRC/LVS/area), extraction with schematic net names, pre/post report, filled tile |
| `match.py`, `iref.py`, `area.py` | match fit (schematic + extracted), supply current vs IREF, area for each N |
| `views.py`, `va.py` | symbol, LEF, xschem testbench; Verilog-A model fitted to the cell |
| `faults.py` | planted faults and the check that must catch each |
| `datasheet.py` | the LNA's own datasheet sections (MC, operating conditions, match, area, IREF) |

**Regenerate and check**
```
make sim-lna lna-signoff lna-views   # schematic benches, layout+DRC+LVS+pex+post-layout benches, views
make check datasheet                 # the table at every row/corner/view; docs/datasheet.md
pytest tests/test_lna_sim.py tests/test_lna_signoff.py tests/test_lna_layout.py tests/test_lna_views.py
```
Design notes: docs/lna_design.md, docs/layout_lna.md, docs/lna_signoff.md, docs/lna_views.md.
