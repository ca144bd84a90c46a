* noise_lna: noise figure by .noise at a 50 ohm source through the stated input match.
* Rs is at circuit temperature (ngspice); Python takes F(T0) = 1 + (inoise^2 - 4kT Rs)/(4kT0 Rs)
* with T the circuit temperature (KIT_NOTES: no temp= on Rs).  The load is noiseless.
* placeholders: netlist cell corner temp vcc iref match fstart fstop npts
.include {{netlist}}
{{corner}}
.temp {{temp}}
.nodeset v(iref)=1.6 v(xdut.nr)=0.95 v(xdut.nb)=0.95 v(in)=0.85 v(xdut.x1)=0.85 v(xdut.col)=1.7
{{match}}
Vin src 0 dc 0 ac 1
Rs src p1 50
Xmatch p1 in match
Rl out 0 50 noisy=0
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
Xdut in out vcc 0 iref {{cell}}
.control
set wr_vecnames
set wr_singlescale
noise v(out) vin lin {{npts}} {{fstart}} {{fstop}}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
