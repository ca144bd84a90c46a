* dc_hbt_unit: IC and IB of one npn13G2 unit against VBE at fixed VCE
* placeholders: corner temp vce nx vbe_start vbe_stop vbe_step
.lib cornerHBT.lib {{corner}}
.temp {{temp}}
Vc c 0 dc {{vce}}
Vb b 0 dc 0.7
X1 c b 0 0 npn13G2 Nx={{nx}} le=0.9u we=0.07u
.control
set wr_vecnames
set wr_singlescale
dc vb {{vbe_start}} {{vbe_stop}} {{vbe_step}}
let ic = -i(vc)
let ib = -i(vb)
wrdata dc.dat ic ib
.endc
.end
