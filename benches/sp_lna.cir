* sp_lna: S-parameters and noise (ngspice .sp with noise) of the LNA between 50 ohm ports,
* port 1 through the stated external input match (ideal, fixed values), port 2 at OUT.
* The Python side takes S21, S11, S22, NF (ngspice's sp noise) and mu/K from S.
* placeholders: netlist dut corner temp vcc iref match sweep fstart fstop npts
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xmatch p1 in match
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.control
set wr_vecnames
set wr_singlescale
sp {{sweep}} {{npts}} {{fstart}} {{fstop}} 1
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin Rn SOpt
.endc
.end
