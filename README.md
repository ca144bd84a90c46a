# Ixla

Ixla generates signed-off RF front-end blocks for the open **IHP SG13G2** SiGe BiCMOS process:
it tiles npn13G2 HBT unit cells into parallel arrays of N units, biases them with a CMOS current
mirror on sg13_lv_nmos, and from these builds a single-stage cascode LNA for 0.5–3 GHz. Every
cell comes with GDS, SPICE, CDL, an xschem symbol, LEF and a Verilog-A noise-and-gain model.
Sizing follows the DC-based noise method (Bonen et al. 2022, eqs. (1)–(2); docs/noise_method.md).

## Where things are
Generic machinery in `ixla/device/` (noise method), `ixla/sim/` (ngspice), `ixla/layout/` (kit
drawing, leaf cells, the tiler), `ixla/signoff/` (DRC, LVS, extraction), `ixla/views/` (view
writers and their proofs), `ixla/check/` (spec tables, checker, datasheets, the unmet list);
one folder per block in `ixla/blocks/<block>/` with its own README; one spec table per block in
`spec/<block>.yaml`.  The whole picture and how a new block plugs in: docs/architecture.md.

## What it needs
`make needs` (and `.ci/run`, before the tests) checks each of these with one line, and installs
what a package manager can give (apt-get for a Debian package, pip for a Python one); a missing
one stops it with exit 2 and says what to do (mk/needs.sh).
* The kit: `PDK_ROOT` pointing at a folder holding `ihp-sg13g2` (models, KLayout tech, PCells).
* On PATH: ngspice 45 or newer (OSDI; apt-get: ngspice), openvaf, xschem (apt-get: xschem),
  klayout (apt-get: klayout), openroad (the LEF view's placement proof).  openvaf and openroad
  have no Debian package: install them from their projects.
* Python 3.11 (`python3.11`, else `python3`) for `.venv/`: make installs into it everything Python
  that Ixla imports (gdstk, klayout, numpy, scipy, matplotlib, pytest, pyyaml; pinned in
  pyproject.toml).
* Python 3.13 or 3.12 (`python3.13`, else `python3.12`, by name on PATH; apt-get: python3.13-venv)
  for klayout-pex, which make installs into `.venv-pex/` (RC extraction).
* `PYTHON_EXE` naming a Python with klayout, pandas, PyYAML and docopt for the kit's
  `run_drc.py` / `run_lvs.py`; without one, `make needs` makes `.venv-kit/` with them (pip) and
  make uses it.

## The two commands
```
make          # set up .venv, then the main job: characterise, size, generate, simulate and sign off
              #   (on a fresh clone: 170 min on 2 cores, 115 min on 4; docs/bench.md "Main job")
make test     # the test suite (short form of every bench and check)
```
`make -n <target>` shows what a target does. Generated output goes to `build/` (git-ignored).
The test suite (CI; within 60 minutes on two cores, docs/bench.md "CI on two cores") signs off
lna_n64 (schematic, layout, extraction), adc_b6 (layout; its table at typ and at ff_hot, where
its rows are worst), every leaf cell and view, and the generator end to end on a user's table,
cross-checks every datasheet figure by a second method (docs/crosschecks.md), shows every check
failing on its planted faults (the document "Planted faults"), shows every gate failing on a
missing, cut-short or garbled input and on a case just past its limit (the document "Gates and
the tests that make them fail"), and holds spec/unmet.yaml, its values too, against what it ran.  The rest
is the main job's, and `make check` holds the whole list against it: the committed chips lna_wb,
lna_gnss and lna_2g4 (`make lna-chips`, unless fresh results of it are in build/), adc_b6 at its
other four corners (`make adc-sch`) and the ADC's extracted view (`make adc-pex-sim`).
tests/ci_scope.py is that split; the run's summary names what it left, and ends with the time
of each stage (test file, wall and CPU seconds), of each background run and the total.  `make test-long` adds the long forms (`slow` tests).
ngspice runs one thread per deck and one deck per core; every bench is bounded by counts (time
points, runs, bisections), so no figure depends on the machine's speed.

## Device characterisation and sizing
```
make char                                   # sweeps over corners/temperatures -> docs/characterization.md, docs/img/
ixla noise --n 64 --ic 6e-3 --freq 2e9 --json   # Rn, NFmin, Zsopt, NF at 50 ohm (eq. and ngspice)
ixla size --freq 2e9 --ic-max 30e-3 --json      # N and IC with Re(Zsopt) near 50 ohm (N <= 128, the tiler's range;
                                                # at 10 mA the optimum N=230 is capped and says so)
```
(`.venv/bin/ixla`, or activate `.venv`.) Bad arguments give one line and exit 2; a missing kit
says so in one line. Hand analysis of the LNA table: docs/hand_analysis.md; the table itself:
spec/lna.yaml.

## Arrays
N parallel npn13G2 units (N = 1…128) as one cell `hbt_array_n<N>` with pins C, B, E, SUB
(floor plan, current-density rule, strap resistance: docs/array.md; area per N: docs/array_area.md).
```
make array N=16            # all views in build/cells/hbt_array_n16/ (.gds .spice .cdl .sym .lef)
make array-lef N=16        # one view (array-gds, -spice, -cdl, -sym, -lef)
make drc-array N=16        # kit DRC, full deck minus density rules; exit 1 on any violation
make lvs-array N=16        # kit LVS against the .cdl (outcome read from the log, not the exit code)
                           #   and the interface: the .cdl's .SUBCKT ports in the symbol's order, the GDS's pin labels
make arrays                # N in 1 2 4 … 128, merged into build/lib/ (GDS, SPICE, CDL, LEF, symbols)
make drc-arrays            # DRC of all N placed in one top cell
make array-area            # docs/array_area.md
make test-arrays           # short checks; make test-arrays-long: the long N sweep
ixla array --n 16 --drc --lvs                 # same from the command line
```

## The LNA
`lna_n<N>`: cascode LNA for 0.5–3 GHz from the compiled arrays, kit resistors/caps and an nmos
mirror; the chosen design and the stated external input match are data in ixla/blocks/lna/design.yaml
(docs/lna_design.md). Views in build/cells/lna_n<N>/: .gds .spice .cdl .sym .lef .va, and an
xschem testbench in xschem/ (docs/lna_views.md).
```
make sim-lna               # every bench, every corner, schematic  -> build/results/lna_sch.json
make lna-layout            # GDS, DRC (full deck, no density), LVS -> build/results/lna_layout.json
make lna-pex               # RC extraction (klayout-pex 2.5D, docs/extraction.md)
make sim-lna-pex           # the same benches on the extracted netlist; build/reports/lna_pre_post.md
make lna-fill-drc          # filled tile of the LNA through the density rules
make lna-views             # .sym .lef .va (compiled) and the xschem testbench netlist
make check                 # ixla check: every block's spec rows × corners × views; exit 1 on a FAIL not in spec/unmet.yaml
                           #   or while a committed datasheet is not the one the fresh results give
make datasheet             # each block's datasheet and plots from the results -> build/docs/ (first line: results digest, commit)
make publish               # copy the datasheets whose figures changed (and their plots) into docs/, to commit
make unmet                 # the one list of figures not yet met and of items not built yet (spec/unmet.yaml; CI prints it too)
make release VERSION=x.y.z # tag + docs/releases/; refused while spec/unmet.yaml holds an entry of either kind
make faults                # the planted-fault tests: each fault on a copy, the check that must catch it ("Planted faults")
make test-crosschecks      # every datasheet figure measured a second way (short form; part of make test)
make crosschecks-doc       # docs/crosschecks.md (figure, primary and second method, tolerance, test) from spec/crosschecks.yaml
make bench                 # time per stage against N -> docs/bench.md
```

### LNA tape-out conditions (issue 11)
spec/lna.yaml defines a full PVT matrix (`pvt:` hbt × mos × res × cap corners × {−40, 27, 125} °C ×
{0.9, 1.0, 1.1}·VCC, 729 corners), the IREF window's ends (corners with `bias:`), Monte Carlo rows
(process + mismatch, mean ± 3σ) and the IIP3, S12, S22 rows (docs/lna_design.md, tape-out rows).
```
make lna-pvt               # the whole matrix on schematic + extracted, then spec/worst/lna.yaml (long)
make lna-pvt-sch           # the matrix on the schematic only -> build/results/lna_pvt_sch.json
```
The short form (make sim-lna, CI) runs typ + the named corners + the recorded worst corners.

## LNAs from a receiver's requirement (issue 14)
One command from a chip's table (`spec/<chip>.yaml`, `family: lna`) to a signed-off LNA: sizing by the
noise method, a bounded simulated search, layout, DRC, LVS, extraction, every bench on both netlists,
datasheet (docs/lna_generator.md).  Chips: `lna_wb` (0.5–3 GHz), `lna_gnss` (1.15–1.61 GHz),
`lna_2g4` (2.3–2.7 GHz); design records in ixla/blocks/lna/designs/, notes docs/<chip>_design.md.
```
make lna SPEC=lna_gnss                      # one chip (the record is reused while it answers the table)
make lna-chips                              # all three (part of `make`)
ixla lna --spec my_chip.yaml --out DIR      # a user's table: record and note in DIR; --search redoes the search
```

## ADC leaf cells
The flash ADC's leaf cells (issue 12): comparator `adc_comp_*` (docs/adc_comparator.md), resistor
ladders B = 4, 5, 6 and encoder gates/encoders (docs/adc_ladder_encoder.md); six views in
build/cells/<cell>/ (.gds .spice .cdl .sym .lef and the Verilog-A model .va with its compiled .osdi,
docs/adc_va.md); block folder ixla/blocks/adc/README.md.
```
make adc-leaves            # every leaf: views, kit DRC and LVS, the comparator's long form
make adc-comp              # one family's views (adc-ladder, adc-gates, adc-enc; one view: adc-comp-lef, adc-comp-va …)
make adc-va-check          # the Verilog-A models against the transistor-level leaves
make drc-adc-leaves        # kit DRC of every leaf (drc-adc-comp, -ladder, -gates, -enc); lvs-adc-leaves likewise
make adc-comp-short        # comparator at tt and ss/-40 C/1.08 V, 20 Monte Carlo runs
make adc-comp-long         # seven corners, 200-run Monte Carlo -> build/results/adc_comp_long.json + doc tables
make adc-comp-doc          # docs/adc_comparator.md tables and histogram again from that JSON
```

## Flash ADC converter (issue 13)
`adc_b<B>` for B = 4, 5, 6: two reference ladders, 2^B − 1 calibrated comparator slices, trim store
and its load logic, encoder (docs/adc_converter.md); table spec/adc.yaml, datasheet
docs/adc_datasheet.md.
```
make adc                   # netlists, layouts + DRC + deep LVS, adc_b6's table, datasheet, check
make adc-spice adc-cdl     # build/cells/adc_b<B>/adc_b<B>.{spice,cdl}
make adc-signoff           # layouts of adc_b4/5/6, kit DRC (no density), deep LVS, areas -> build/results/adc_layout.json
make adc-sch               # adc_b6 at every corner, short form -> build/results/adc_sch.json (adc-sch-long: long form)
make adc-check adc-datasheet
make test-adc              # the converter's tests
```

## Benches
| bench | measures |
|---|---|
| benches/dc_hbt_unit.cir | IC, IB vs VBE of one unit (beta, gm) |
| benches/sp_hbt_unit.cir | S/Y/Z and ngspice noise parameters of N units |
| benches/noise_hbt_array.cir | .noise NF of N units from a source impedance |
| benches/op_hbt_array.cir, sp_va_vs_hbt_array.cir | array bias point; Verilog-A model vs transistors |
| benches/sp_lna.cir | LNA S-parameters and .sp noise through the stated match; μ of the cell |
| benches/noise_lna.cir | LNA NF by .noise (T0-corrected) |
| benches/op_lna.cir | supply current, VCE of every HBT, mirror VDS |
| benches/tran_lna_p1db.cir | input 1 dB compression at 2 GHz (power sweep, transient) |
| benches/mc_lna_bias.cir | Monte Carlo on the mismatch libraries, fixed seed |
