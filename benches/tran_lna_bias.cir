* tran_lna_bias: the LNA's bias point reached by a power-up transient instead of the .op
* homotopy (the cross-check of op_lna, ixla.blocks.lna.crosscheck_linear).  The deck starts
* from the all-zero state (VCC and the IREF source at 0 V / 0 A at t = 0), ramps both up in
* `tramp` s and runs on, with no RF input and the op bench's 50 ohm terminations, until every
* time constant of the cell (the input's series C through the base feed, the bias mirror's
* decoupling, the kit resistors' and HBTs' thermal nodes) has settled; only the last part of
* the run (from `tstart` s) is written, on a uniform grid, for Python to average: the VCC
* source current, the current into the IREF pin (ammeter Vmi), the supply node and the node
* voltages at every npn13G2's and every kit resistor's terminals (`vectors`, chosen from the
* netlist's own device lines).  Gear integration: the trapezoidal rule lost its step in the
* ramp at lna_wb's fast corner with 1.5 x IREF (timestep too small at 7 ns); the tail averaged
* is DC, where the method does not matter.
* placeholders: netlist dut corner temp vcc iref match tramp tstep tstop tstart vectors
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
.option method=gear
{{match}}
Rs p1 0 50
Xmatch p1 in match
Rl out 0 50
Vcc vcc 0 dc 0 pwl(0 0 {{tramp}} {{vcc}})
Iref 0 irefs dc 0 pwl(0 0 {{tramp}} {{iref}})
Vmi irefs iref dc 0
{{dut}}
.control
set wr_vecnames
set wr_singlescale
tran {{tstep}} {{tstop}} {{tstart}} {{tstep}}
linearize
wrdata tran.dat {{vectors}}
.endc
.end
