* tran_adc_cin: differential input capacitance of the flash converter {{cell}}: the slice array (both
* ladders {{ladder}}, all {{nslices}} comparators {{comp}} with their calibrated trim codes) with every
* comparator on the common inputs VIP/VIN, clocked at fs (period {{tclk}}), driven by a small
* differential sine vid = {{amp}} sin(2 pi {{fin}} t) about vcm = {{vcm}} V through {{rsrc}} ohm per
* side; ammeters Vaip/Vain give the currents into VIP and VIN.  The reducer takes the fundamental
* of i_d = (i_VIP - i_VIN)/2 against vid over the last {{nper}} periods: C = Im(I_d/V_d)/w.
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc tr tclk thigh
*               nslices amp fin nper comps tstop tmax
.include {{netlist}}
{{corner}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
.option method=gear
.param vdd={{vdd}} vcm={{vcm}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {vdd} {{thigh}} {tr} {tr} {{thigh}} {{tclk}})
Vrp vrps 0 dc {{vrp}}
Vrn vrns 0 dc {{vrn}}
Rrp vrps vrp {{rdrv}}
Rrn vrns vrn {{rdrv}}
Vid vid 0 dc 0 sin(0 {{amp}} {{fin}})
Bip vips 0 v=vcm+v(vid)/2
Bin vins 0 v=vcm-v(vid)/2
Rsp vips vipr {{rsrc}}
Rsn vins vinr {{rsrc}}
Vaip vipr vip dc 0
Vain vinr vin dc 0
{{comps}}
.control
set wr_vecnames
set wr_singlescale
tran 1p {{tstop}} 0 {{tmax}}
let iip = i(vaip)
let iin = i(vain)
wrdata cin.dat v(vid) iip iin
.endc
.end
