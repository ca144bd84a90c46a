* tran_adc_slices: the slice array of the flash converter {{cell}} for its static figures: both
* reference ladders ({{ladder}}, VRP = {{vrp}} V and VRN = {{vrn}} V through {{rdrv}} ohm each) and
* all {{nslices}} comparators on their taps, as in the converter, but each comparator with its own
* input pair (vid_k split about vcm, through {{rsrc}} ohm per side) and its trim bits from ideal
* sources (0 or vdd, from the signed code held by source vc_k), so that every slice takes one
* step of its own search in the same clocked decision: one reset (CLK low until 0.3 ns) and one
* evaluation; the decisions are read at {{tstop}} s.
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc tr nslices
*               slices tstop tmax options extra
.include {{netlist}}
{{corner}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
.option method=gear
{{options}}
.param vdd={{vdd}} vcm={{vcm}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {vdd} 0.3n {tr} {tr} 10n 20n)
Vrp vrps 0 dc {{vrp}}
Vrn vrns 0 dc {{vrn}}
Rrp vrps vrp {{rdrv}}
Rrn vrns vrn {{rdrv}}
{{slices}}
.control
set wr_vecnames
set wr_singlescale
tran 10p {{tstop}} 0 {{tmax}}
wrdata slices.dat {{extra}}
.endc
.end
