* tran_adc_cin_power: analog power of the flash converter {{cell}}'s slice array, a second bench
* beside tran_adc_static's power phase.  The array of tran_adc_cin (both ladders {{ladder}}, VRP =
* {{vrp}} V / VRN = {{vrn}} V through {{rdrv}} ohm, all {{nslices}} comparators {{comp}} with their
* calibrated trim codes on the common inputs VIP/VIN through {{rsrc}} ohm per side), clocked at fs
* (period {{tclk}}) for {{nper}} periods and more, the input held at vid = {{vid}} V (mid scale)
* about vcm = {{vcm}} V.  Every comparator thus decides with the overdrive its tap gives it (as in
* operation), not at its own threshold as in tran_adc_static.  Writes power.dat: the clock, the
* supply, reference and clock-source currents (out of each source) and the input currents.
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc tr tclk thigh
*               nslices vid nper comps tstop tmax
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
Vid vid 0 dc {{vid}}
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
let idd = -i(vdd)
let irp = -i(vrp)
let irn = -i(vrn)
let iclk = -i(vclk)
let iip = i(vaip)
let iin = i(vain)
wrdata power.dat v(clk) idd irp irn iclk iip iin
.endc
.end
