# lna — single-stage cascode LNA, 0.5–3 GHz (`lna_n<N>`)

The folder serves several chips' LNAs (issue 14): `spec/lna.yaml` is the hand-set `lna_n64`;
a chip's table `spec/<chip>.yaml` with `family: lna` is designed by the generator
(`ixla lna --spec spec/<chip>.yaml`, `make lna SPEC=<chip>`; docs/lna_generator.md) into the
design record `designs/<chip>.yaml` and the cell `<chip>_n<N>`.  Chips: `lna_wb` (0.5–3 GHz,
the rows of spec/lna.yaml), `lna_gnss` (1.15–1.61 GHz), `lna_2g4` (2.3–2.7 GHz).

An npn13G2 common-emitter input array of N units (`hbt_array_n<N>`) under an npn13G2 cascode,
resistive shunt feedback, rppd/rhigh load and bias resistors, MIM capacitors and an
sg13_lv_nmos/HBT current mirror fed by IREF.  The external input match (ideal, stated values)
is design data too.  Specification: `spec/lna.yaml`; datasheet: `docs/datasheet.md`.

**Pins** (`.subckt lna_n64 IN OUT VCC GNDRF GNDB IREF`; a generated chip keeps `IN OUT VCC GND
IREF`): IN RF input (AC-coupled by the external network), OUT RF output (50 Ω, AC-coupled on chip),
VCC supply (2.5 V), GNDRF the input array's emitter return, GNDB every other return and the
substrate, IREF bias reference current sourced into the pin (IC/N) by the bias generator on the
same die.  ESD diodes on IN, OUT, IREF and between the grounds, a VCC-GNDB diode string, damped VCC
decoupling and an output snubber are part of the cell; every bench runs it behind the stated package
model (`package.py`, design.yaml `package`; docs/lna_design.md, package, grounds, decoupling and ESD).

| file | what |
|---|---|
| `design.yaml` | the chosen design of `lna_n64`: N, IC, cascode, feedback, load, bias, match, MC seed |
| `chip.py` | one LNA = its spec + its design (`load(block)`): cell name, results files, bench frequencies |
| `generator.py` | requirement → feasibility (one line, exit 2) → sizing by the noise method → bias → bounded search → layout → sign-off → datasheet |
| `designs/<chip>.yaml` | a generated chip's design record (params, match, and each step's choice) |
| `design_note.py` | docs/<chip>_design.md: why this N and IC, hand figures beside the simulated ones |
| `netlist.py` | SPICE (X-instances of kit devices) and CDL of `lna_n<N>` from `LnaParams` |
| `benches.py` | runs sp/noise/op/P1dB/MC benches at the spec's corners; reducers → `build/results/<block>_<view>.json` |
| `layout.py` | the whole cell drawn from the same device list (arrays, mirror, resistors, caps, routing) |
| `signoff.py` | layout JSON (DRC/LVS/area), extraction with schematic net names, pre/post report, filled tile; the design's views in one folder (`write_design_views`: schematic SPICE and CDL, layout GDS and layout CDL) and the benches of its electrical rows (`run_spec_benches`: S-parameters, noise, operating point) |
| `package.py` | the stated package model (bond wires, pads) and the benches' device-under-test lines (`dut`, `nodeset`) |
| `decap.py` | stability of the packaged cell against the VCC decoupling (`python -m ixla.blocks.lna.decap`) |
| `match.py`, `iref.py`, `area.py` | match fit (schematic + extracted), supply current vs IREF, area for each N |
| `views.py`, `va.py` | symbol, LEF, xschem testbench; Verilog-A model fitted to the cell |
| `crosscheck_linear.py`, `crosscheck_large.py` | every reported figure measured a second way (docs/crosschecks.md): S-parameters and mu by two .ac runs (`ac_lna_2port`), NF by .sp noise, DC figures by a power-up transient (`tran_lna_bias`), P1dB/IIP3 by a power series (`tran_lna_ps`), Monte Carlo by a second seed |
| `datasheet.py` | the LNA's own datasheet sections (MC, operating conditions, match, area, IREF) |

**Regenerate and check**
```
ixla lna --spec spec/lna_gnss.yaml   # a chip: design (or reuse its record), sign off, datasheet
make lna-chips                       # every chip (part of `make`)
make sim-lna lna-signoff lna-views   # schematic benches, layout+DRC+LVS+pex+post-layout benches, views
make check datasheet                 # the table at every row/corner/view; docs/datasheet.md
pytest tests/test_lna_sim.py tests/test_lna_signoff.py tests/test_lna_layout.py tests/test_lna_views.py
```
The folder plants no fault: the planted faults of lna_n64 and of the generated chip lna_2g4 are
damaged copies that the tests make (tests/faults/lna.py; the document "Planted faults").
Design notes: docs/lna_design.md, docs/layout_lna.md, docs/lna_signoff.md, docs/lna_views.md.
