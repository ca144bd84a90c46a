# LNA schematic netlist and benches (issue 4).  `make sim-lna` runs the short form of every
# bench over the corners of spec/lna.yaml on the generated schematic and writes
# build/results/lna_sch.json; `make sim-lna-long` the long form.  `make lna-netlist` writes
# build/cells/lna_n<N>/lna_n<N>.{spice,cdl} of the chosen design (ixla/blocks/lna/design.yaml).
# The same benches run on an extracted netlist: make sim-lna LNA_VIEW=pex LNA_NETLIST=<file> LNA_CELL=<subckt>
LNA_SIM_SRC  = $(DEPS_ixla.blocks.lna.benches)
LNA_VIEW    ?= sch
LNA_FORM    ?= short
LNA_NETLIST ?=
LNA_CELL    ?=
LNA_SIM_ARGS = --view $(LNA_VIEW) $(if $(LNA_NETLIST),--netlist $(LNA_NETLIST)) $(if $(LNA_CELL),--cell $(LNA_CELL))

.PHONY: lna-netlist sim-lna sim-lna-long test-lna-sim
lna-netlist: | $(STAMP)                               ## write lna_n<N>.spice/.cdl of the design
	$(PY) -m ixla.blocks.lna.benches --write-only

$(BUILD)/results/lna_$(LNA_VIEW).json: $(LNA_SIM_SRC) $(LNA_NETLIST) | $(STAMP)
	$(PY) -m ixla.blocks.lna.benches $(LNA_SIM_ARGS) --form $(LNA_FORM)

sim-lna: $(BUILD)/results/lna_$(LNA_VIEW).json        ## LNA benches, short form, every corner

sim-lna-long: | $(STAMP)                              ## LNA benches, long form (dense grids, 200 MC runs)
	$(PY) -m ixla.blocks.lna.benches $(LNA_SIM_ARGS) --form long

test-lna-sim: | $(STAMP)                                     ## tests of the LNA benches
	$(PY) -m pytest -q tests/test_lna_sim.py

# supply current against the reference current IREF, every corner (datasheet)
.PHONY: sim-lna-iref lna-area
LNA_AREA_NS ?= 1 8 16 32 64 128
sim-lna-iref: $(BUILD)/results/lna_iref_sch.json             ## supply current against IREF at every corner
$(BUILD)/results/lna_iref_sch.json: $(DEPS_ixla.blocks.lna.iref) | $(STAMP)
	$(PY) -m ixla.blocks.lna.iref

lna-area: $(BUILD)/results/lna_area.json              ## layout area of lna_n<N> for each N in LNA_AREA_NS
$(BUILD)/results/lna_area.json: $(DEPS_ixla.blocks.lna.area) | $(STAMP)
	$(PY) -m ixla.blocks.lna.area $(LNA_AREA_NS)

# issue 11: the full PVT matrix of spec/lna.yaml (`pvt`: 729 corners) on the schematic and on the
# reduced extracted netlist, then the record of the worst corner per row and view
# (spec/worst/lna.yaml, committed) that the short form runs besides typ.  Long: ~40 min per view
# on 8 idle cores (the 125 C operating points need gmin stepping with self-heating on).
.PHONY: lna-pvt lna-pvt-sch lna-pvt-pex
lna-pvt-sch: | $(STAMP)                                ## PVT matrix on the schematic -> build/results/lna_pvt_sch.json
	$(PY) -m ixla.blocks.lna.benches --pvt --view sch
lna-pvt-pex: $(LNA_PEX_RED) | $(STAMP)                  ## PVT matrix on the reduced extracted netlist -> lna_pvt_pex.json
	$(PY) -m ixla.blocks.lna.benches --pvt --view pex --netlist $(LNA_PEX_RED) --cell lna_n$(LNA_N)
lna-pvt: lna-pvt-sch lna-pvt-pex                       ## whole PVT matrix (sch + pex), then spec/worst/lna.yaml
	$(PY) -m ixla.blocks.lna.benches --record-worst sch,pex
