* ac_adc_cin: differential input capacitance of the flash converter {{cell}} by small-signal
* admittance, a second method beside tran_adc_cin's clocked transient.  The array of tran_adc_cin
* (both ladders {{ladder}}, all {{nslices}} comparators {{comp}} with their calibrated trim codes
* on the common inputs VIP/VIN, {{rsrc}} ohm per side) with the clock HELD: first low (reset: the
* integrator nodes precharged, the tail off), then high (evaluation finished: the integrator
* discharged, the tail on, the latches decided).  In each state: operating point, then .ac of a
* differential 1 V source vid about vcm = {{vcm}} V at {{fin}} Hz; the ammeters Vaip/Vain give the
* input currents.  The reducer takes Y_d = (I_VIP - I_VIN)/2 / V_d, C = Im(Y_d)/w per state and
* averages the two by the clock's duty cycle.  Writes aclow.dat and achigh.dat.
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc nslices fin
*               comps
.include {{netlist}}
{{corner}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
.option method=gear
.param vdd={{vdd}} vcm={{vcm}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clk 0 dc 0
Vrp vrps 0 dc {{vrp}}
Vrn vrns 0 dc {{vrn}}
Rrp vrps vrp {{rdrv}}
Rrn vrns vrn {{rdrv}}
Vid vid 0 dc 0 ac 1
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
ac lin 3 {{fin}} {{fin3}}
let iip = i(vaip)
let iin = i(vain)
wrdata aclow.dat v(vid) iip iin
alter vclk dc = {{vdd}}
ac lin 3 {{fin}} {{fin3}}
let iip = i(vaip)
let iin = i(vain)
wrdata achigh.dat v(vid) iip iin
.endc
.end
