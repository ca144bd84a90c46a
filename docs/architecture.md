# Architecture

Ixla is generic machinery plus one folder per block.  A newcomer finds a block under
`ixla/blocks/<block>/`, its specification table in `spec/<block>.yaml`, its benches as
`benches/<analysis>_<block>[_variant].cir` and its flow in `mk/<block>*.mk`.

## The folders
| folder | what lives there |
|---|---|
| `ixla/device/` | the DC-based noise method and the npn13G2 characterisation: `characterize` (unit sweeps), `noise_params` (two-port algebra), `model_params` (the kit card), `hbt_noise` (eqs. (1)–(2)), `sizing` (N, IC), `report` (docs/characterization.md) |
| `ixla/sim/` | `ngspice`: bench templates with `{{placeholders}}`, one run folder per deck beside the kit's `.spiceinit`, `wrdata` parsing, parallel runs, one-line errors quoting ngspice |
| `ixla/layout/` | drawing on the kit: `tech` (layers and rule values read from the kit's files), `pcells` (the kit's device generators), `draw`, `route`, `fill`, the leaf cells every block reuses (`resistor`, `capacitor`, `nmos_mirror`, registry `leaves`), `tiler` (a leaf cell × N on a pitch, least-area arrangement), and `sheet` (several cells' GDS side by side under one top cell: one DRC run for all of them; the arrays' merged library) |
| `ixla/signoff/` | the kit's KLayout DRC and LVS (`drc`, `lvs`: outcome read from the result database and the log; LVS also holds the CDL's `.SUBCKT` ports, in order, and the layout's pin labels against the cell's declared pinout), RC extraction (`pex`, `kpex_hbt`), RC reduction (`reduce`), signal-path resistance (`path_r`), resistor current density and self-heating against the kit's rating (`res_rating`) |
| `ixla/views/` | generic writers: `spice`, `cdl`, `sym` (xschem), `lef`, `pins`, `va` (openvaf), and `prove` (each view read back by the tool that consumes it: OpenROAD, KLayout, xschem) |
| `ixla/check/` | `spec` (loads and validates spec/<block>.yaml), `table` (rows × corners × views against the results), `unmet` (the one list of figures not yet met, spec/unmet.yaml), `datasheet` (any block's datasheet from its spec and results) |
| `ixla/cmd/` | the `ixla` subcommands (noise, size, char, check, datasheet, release); `ixla/cli.py` lists them |
| `ixla/blocks/array/` | `hbt_array_n<N>`: N npn13G2 units tiled with straps, its six views, the merged libraries, its Verilog-A model |
| `ixla/blocks/lna/` | `lna_n<N>`: design data (`design.yaml`), netlist, layout, benches' reducers, sign-off chain, match fit (`match`) and the match with real parts (`match_parts`, data in `parts/`), IREF sweep, area sweep, views, datasheet sections; the generator from a chip's table (`generator`, `chip`, `design_note`, records in `designs/`) |
| `ixla/blocks/adc/` | the flash ADC: leaf cells (comparator, ladder, encoder gates) with their Verilog-A views (`va_*`, proofs `va_check`), the converter `adc_b<B>` (netlist, layout, benches, extracted view `pex`), datasheet sections; README.md |
| `spec/` | one specification table per block (`lna.yaml`, …) and `unmet.yaml` |
| `benches/` | ngspice decks, `<analysis>_<block>[_variant].cir` |
| `mk/` | one Makefile fragment per concern: one target per view and per check |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself; `tests/faults/` the planted faults, deliberate test bugs applied to copies of clean cells (listed in the document "Planted faults") |

## What flows where
```
spec/<block>.yaml ──► design (ixla/blocks/<b>/design.yaml, sized by ixla/device/ where it applies)
        │                   │
        │                   ▼
        │        netlist (SPICE for ngspice, CDL for LVS)  ──► benches/*.cir via ixla/sim ──► build/results/<b>_sch.json
        │                   │
        │                   ▼
        │        layout (ixla/layout + the block's generator) ──► GDS ──► ixla/signoff: DRC, LVS ──► build/results/<b>_layout.json
        │                                                         └──► RC extraction ──► the same benches ──► build/results/<b>_pex.json
        │                                                         └──► views: LEF, symbol, Verilog-A (proven by ixla/views/prove)
        ▼
ixla check (ixla/check/table) ◄── results; every FAIL must stand in spec/unmet.yaml, every entry there must still fail
ixla datasheet (ixla/check/datasheet) ──► docs/<block datasheet>.md + docs/img/
make release ──► refused while spec/unmet.yaml holds an entry
```
Results files are `{"corners": {corner: {figure: value}}}`; a spec row names its figure
(`measure`), the views and corners it holds at, and its limit beside the brief's figure.

## Adding a block
1. `spec/<block>.yaml`: title, corners, views and their result suffixes, rows (limit, brief,
   measure, corners, views), pins, and its datasheet (path, sections, plots).  The loader refuses
   anything it does not know.
2. `ixla/blocks/<block>/`: design data, a netlist generator (SPICE + CDL), a layout generator
   (a function of its parameters returning the cell; use `ixla/layout/tiler.py` to repeat a
   leaf), the benches' reducers that write `build/results/<block>_<view>.json`, a README, and
   `datasheet.py` for any section the generic datasheet does not have.
3. `benches/<analysis>_<block>*.cir`, `mk/<block>.mk` with one target per view and check, tests.
4. `make check` then checks it with every other block; figures not met go into `spec/unmet.yaml`.
