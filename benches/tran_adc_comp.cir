* tran_adc_comp: the comparator clocked at 1/{{tclk}} Hz (50 % duty, evaluate while CLK is high,
* first rising edge at tclk/2), input (VIP - VIN) = vid(t) from a PWL plus an optional sine,
* split symmetrically about vcm; references VRP/VRN from ideal taps through {{rtap}} ohm each
* (the ladder's Thevenin resistance at its middle tap).  0 V sources measure the currents into
* VIP, VIN, VRP, VRN and CLK.  Writes time, CLK, OUTP, OUTN, internal nodes, currents and the
* tap-pin voltages (plus any extra vectors asked for).
* placeholders: netlist cell trim_code trim_sources trim_nets corner temp vdd vcm vrd rtap cload
*               tclk tr vid_pwl sin_amp sin_freq options extra tstop tstep
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{options}}
.param vdd={{vdd}} vcm={{vcm}} vrd={{vrd}} tclk={{tclk}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
* clock: low (reset) for the first half period, rising at tclk/2
Vclk clks 0 pulse(0 {vdd} {tclk/2} {tr} {tr} {tclk/2-tr} {tclk})
Vaclk clks clk dc 0
* differential input: vid(t) from a PWL plus a sine, split symmetrically about vcm
Vid vidp 0 pwl({{vid_pwl}})
Vsin vid vidp sin(0 {{sin_amp}} {{sin_freq}})
Bip vips 0 v=vcm+v(vid)/2
Bin vins 0 v=vcm-v(vid)/2
Vaip vips vip dc 0
Vain vins vin dc 0
* references: ideal taps behind the ladder's Thevenin resistance
Vtp tp 0 dc {vcm+vrd/2}
Vtn tn 0 dc {vcm-vrd/2}
Rtp tp vrp {{rtap}}
Rtn tn vrn {{rtap}}
* offset-trim bits: ideal sources, 0 or vdd (code {{trim_code}})
{{trim_sources}}
Xdut vip vin vrp vrn clk {{trim_nets}} outp outn vdd vss {{cell}}
* encoder gate input as load
Clp outp 0 {{cload}}
Cln outn 0 {{cload}}
.control
set wr_vecnames
set wr_singlescale
{{save}}
tran {{tstep}} {{tstop}}
let idd = -i(vdd)
let iclk = i(vaclk)
let iip = i(vaip)
let iin = i(vain)
wrdata tran.dat v(clk) v(outp) v(outn) v(xdut.fn) v(xdut.fp) v(xdut.lp) v(xdut.ln) idd iclk iip iin v(vrp) v(vrn) v(vid) {{extra}}
.endc
.end
