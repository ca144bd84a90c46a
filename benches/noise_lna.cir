* noise_lna: noise figure by .noise at a 50 ohm source through the stated input match.
* Rs is at circuit temperature (ngspice); Python takes F(T0) = 1 + (inoise^2 - 4kT Rs)/(4kT0 Rs)
* with T the circuit temperature (KIT_NOTES: no temp= on Rs).  The load is noiseless.
* placeholders: netlist dut corner temp vcc iref match fstart fstop npts
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Vin src 0 dc 0 ac 1
Rs src p1 50
Xmatch p1 in match
Rl out 0 50 noisy=0
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.control
set wr_vecnames
set wr_singlescale
noise v(out) vin lin {{npts}} {{fstart}} {{fstop}}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
