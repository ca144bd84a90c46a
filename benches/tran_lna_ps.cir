* tran_lna_ps: the LNA's weak nonlinearity by a small-signal power series.  A 50 ohm sine
* source drives the stated match at fin with a few small amplitudes (well below compression);
* for each the deck runs a fixed time from the operating point and writes v(out).  Python fits
* the complex fundamental gain against the amplitude, G(A) = a1 + (3/4) a3 A^2, and extrapolates
* the 1 dB compression point (|G| = 0.891 |a1|) and the third-order intercept (A^2 = (4/3)|a1/a3|)
* (ixla.blocks.lna.crosscheck_large): the cross-check of tran_lna_p1db and tran_lna_iip3.
* Tighter tolerances than the compression sweep: the gain changes by 0.01-0.1 dB here.
* placeholders: netlist dut corner temp vcc iref match fin sweep (one block per amplitude:
* alter the source, tran, linearize, wrdata ps_<k>.dat v(out), destroy all)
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
.options method=gear klu reltol=1e-4 abstol=1e-14 vntol=1e-9
.control
set wr_vecnames
set wr_singlescale
{{sweep}}
.endc
.end
