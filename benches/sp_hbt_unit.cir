* sp_hbt_unit: two-port S-parameters and ngspice's noise parameters of N npn13G2 units
* (common emitter) at a fixed VBE and VCE.  placeholders: corner temp vbe vce n fstart fstop npts
.lib cornerHBT.lib {{corner}}
.temp {{temp}}
Vp1 b 0 dc {{vbe}} ac 1 portnum 1 z0 50
Vp2 c 0 dc {{vce}} ac 0 portnum 2 z0 50
X1 c b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u m={{n}}
.control
set wr_vecnames
set wr_singlescale
op
echo "OP ic=$&i(vp2) ib=$&i(vp1)"
sp lin {{npts}} {{fstart}} {{fstop}} 1
wrdata sp.dat s_1_1 s_1_2 s_2_1 s_2_2 NF NFmin Rn SOpt
.endc
.end
