* noise_adc_comp_dev: drain-current noise of one comparator input device (kit sg13_lv_nmos,
* w={{w}} l={{l}} ng={{ng}}) at a bias of its evaluation-phase trajectory (VGS {{vgs}} V,
* VDS {{vds}} V): Sid at {{freq}} Hz and gm, for gamma = Sid / (4 k T gm).
* A CCVS turns the drain current into the output voltage (1 V/A); ideal elements are bench only.
* placeholders: corner temp w l ng vgs vds freq freq2
{{corner}}
.temp {{temp}}
Vg g 0 dc {{vgs}} ac 1
Vd d 0 dc {{vds}}
Xm d g 0 0 sg13_lv_nmos w={{w}}u l={{l}}u ng={{ng}}
Hout out 0 Vd 1
Rl out 0 1e6 noisy=0
.control
set wr_vecnames
set wr_singlescale
op
let gm = @n.xm.nsg13_lv_nmos[gm]
let ids = @n.xm.nsg13_lv_nmos[ids]
noise v(out) Vg lin 2 {{freq}} {{freq2}}
setplot noise1
let sid = onoise_spectrum * onoise_spectrum
wrdata noise.dat sid
setplot op1
wrdata op.dat gm ids
.endc
.end
