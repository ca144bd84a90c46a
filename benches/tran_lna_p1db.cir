* tran_lna_p1db: input 1 dB compression at fin by a transient power sweep.  A 50 ohm
* sine source drives the stated match; for each amplitude the deck runs a fixed time from the
* operating point and writes v(out); Python takes the fundamental over the last periods
* (an integer number) and the available input power Pin = A^2/(8*50).
* placeholders: netlist dut corner temp vcc iref match fin sweep (one block per
* amplitude: alter the source, tran, linearize, wrdata tran_<k>.dat v(out), destroy all)
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Vin src 0 dc 0 sin(0 1m {{fin}})
Rs src p1 50
Xmatch p1 in match
Rl out 0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.options method=gear klu
.control
set wr_vecnames
set wr_singlescale
{{sweep}}
.endc
.end
