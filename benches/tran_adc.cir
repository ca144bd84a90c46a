* tran_adc: the flash converter {{cell}} clocked at 1/{{tclk}} Hz (rising edge samples; first rising
* edge at tclk/2, then every tclk), transient.  Everything outside the cell is an ideal source with
* a stated impedance:
*   input      VIP = vcm + vid/2, VIN = vcm - vid/2, each through {{rsrc}} ohm (vid from {{vid}})
*   references VRP = {{vrp}} V, VRN = {{vrn}} V, each through {{rdrv}} ohm (the stated driver)
*   clock      {{clock}} (edges {{tr}} s, 0 ohm)
*   trim load  SDI, SCK, SWE held low; the ten trim bits of every slice hold the code loaded by
*              the foreground calibration, set as the bits' initial state (.ic on q and qb)
* Writes adc.dat: time, CLK, the outputs D<j>, the supply current, the input and reference currents
* and any extra vectors asked for.
* placeholders: netlist cell ports corner reslib temp vdd vcm vrp vrn rdrv rsrc tclk tr clock vid ics
*               options tstep tstop tmax save extra
.include {{netlist}}
{{corner}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
.option method=gear
{{options}}
.param vdd={{vdd}} vcm={{vcm}} tclk={{tclk}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vsdi sdi 0 dc 0
Vsck sck 0 dc 0
Vswe swe 0 dc 0
{{clock}}
{{vid}}
Bip vips 0 v=vcm+v(vid)/2
Bin vins 0 v=vcm-v(vid)/2
Rsp vips vipr {{rsrc}}
Rsn vins vinr {{rsrc}}
Vaip vipr vip dc 0
Vain vinr vin dc 0
Vrp vrps 0 dc {{vrp}}
Vrn vrns 0 dc {{vrn}}
Rrp vrps vrpr {{rdrv}}
Rrn vrns vrnr {{rdrv}}
Varp vrpr vrp dc 0
Varn vrnr vrn dc 0
Xdut {{ports}} {{cell}}
{{ics}}
.control
set wr_vecnames
set wr_singlescale
{{save}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
let idd = -i(vdd)
let iip = i(vaip)
let iin = i(vain)
let irp = i(varp)
let irn = i(varn)
wrdata adc.dat v(clk) v(vid) idd iip iin irp irn {{extra}}
.endc
.end
