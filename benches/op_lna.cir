* op_lna: operating point of the LNA with 50 ohm terminations: supply current, IREF node,
* and VCE/VBE of every npn13G2 (read from the device nodes in Python), and each kit resistor's
* current and self-heating rise (res.txt).
* placeholders: netlist dut corner temp vcc iref match
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Rs p1 0 50
Xmatch p1 in match
Rl out 0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.control
set wr_vecnames
op
print all > op.txt
print -i(vcc) > icc.txt
* every OSDI device's body current, thermal rise and power (kit resistors: ixla.signoff.res_rating)
show n : ibody dt_et power > res.txt
.endc
.end
