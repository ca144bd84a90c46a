* tran_lna_p1db: input 1 dB compression at fin by a transient power sweep.  A 50 ohm
* sine source drives the stated match; for each amplitude the deck runs a fixed time from the
* operating point and writes v(out); Python takes the fundamental over the last periods
* (an integer number) and the available input power Pin = A^2/(8*50).
* placeholders: netlist cell corner temp vcc iref match fin sweep (one block per
* amplitude: alter the source, tran, linearize, wrdata tran_<k>.dat v(out), destroy all)
.include {{netlist}}
{{corner}}
.temp {{temp}}
.nodeset v(iref)=1.6 v(xdut.nr)=0.95 v(xdut.nb)=0.95 v(in)=0.85 v(xdut.x1)=0.85 v(xdut.col)=1.7
{{match}}
Vin src 0 dc 0 sin(0 1m {{fin}})
Rs src p1 50
Xmatch p1 in match
Rl out 0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
Xdut in out vcc 0 iref {{cell}}
.options method=gear klu
.control
set wr_vecnames
set wr_singlescale
{{sweep}}
.endc
.end
