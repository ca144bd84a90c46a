* noise_hbt_array: NF of N npn13G2 units (common emitter) from a source impedance Zs = Rs + jXs,
* by ngspice .noise.  The base is biased through a 1 H feed (open at RF), the source is AC-coupled
* by 1 F; both ideal and noiseless: they belong to the bench, not to a block.  The collector
* current is read by a 0 V source and turned into a voltage by a noiseless CCVS.
* Rs sits at circuit temperature: the Python side takes F(T0) = 1 + (inoise^2 - 4kT Rs)/(4kT0 Rs).
* placeholders: corner temp vbe vce n rs xs_element fstart fstop npts
.lib cornerHBT.lib {{corner}}
.temp {{temp}}
Vin src 0 dc 0 ac 1
Rs src n1 {{rs}}
Cblk n1 n2 1
{{xs_element}}
Vbias bias 0 dc {{vbe}}
Lfeed bias b 1
Vc cc 0 dc {{vce}}
Vmeas cc c dc 0
X1 c b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u m={{n}}
Hout out 0 Vmeas 1
Rout out 0 1e6 noisy=0
.control
set wr_vecnames
set wr_singlescale
op
echo "OP ic=$&i(vmeas) ib=$&i(vbias)"
noise v(out) vin lin {{npts}} {{fstart}} {{fstop}}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
