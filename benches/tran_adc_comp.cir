* tran_adc_comp: the comparator clocked at 1/{{tclk}} Hz, input (VIP - VIN) stepped per clock period,
* references VRP/VRN from ideal taps through {{rtap}} ohm each (the ladder's Thevenin resistance).
* Writes time, CLK, OUTP, OUTN, internal nodes, supply current and the tap-pin voltages.
* placeholders: netlist cell trim_code trim_sources trim_nets corner temp vdd vcm vrd rtap cload tclk tr vid_pwl tstop tstep
.include {{netlist}}
{{corner}}
.temp {{temp}}
.param vdd={{vdd}} vcm={{vcm}} vrd={{vrd}} tclk={{tclk}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
* clock: low (reset) for the first half period, rising at tclk/2
Vclk clk 0 pulse(0 {vdd} {tclk/2} {tr} {tr} {tclk/2-tr} {tclk})
* differential input: vid(t) from a PWL, split symmetrically about vcm
Vid vid 0 pwl({{vid_pwl}})
Bip vip 0 v=vcm+v(vid)/2
Bin vin 0 v=vcm-v(vid)/2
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
tran {{tstep}} {{tstop}}
let idd = -i(vdd)
wrdata tran.dat v(clk) v(outp) v(outn) v(xdut.fn) v(xdut.fp) v(xdut.lp) v(xdut.ln) idd v(vrp) v(vrn) v(vid)
.endc
.end
