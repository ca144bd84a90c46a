* tran_lna_iip3: input third-order intercept by a two-tone transient.  Two 50 ohm sine sources
* in series (tones f1, f2 of equal amplitude, available power A^2/(8*50) per tone) drive the
* stated match; for each amplitude the deck runs a fixed time from the operating point and writes
* v(out); Python takes the tones and the third-order products 2f1-f2, 2f2-f1 over the last
* window (an integer number of periods of f2-f1) and IIP3 = Pin + (Pout(f) - Pout(IM3))/2.
* placeholders: netlist dut corner temp vcc iref match f1 f2 sweep (one block per amplitude:
* alter both sources, tran, linearize, wrdata tran_<k>.dat v(out), destroy all)
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Vin src 0 dc 0 sin(0 1m {{f1}})
Vin2 src2 src dc 0 sin(0 1m {{f2}})
Rs src2 p1 50
Xmatch p1 in match
Rl out 0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.options method=gear klu reltol=1e-4 abstol=1e-14 vntol=1e-9
.control
set wr_vecnames
set wr_singlescale
{{sweep}}
.endc
.end
