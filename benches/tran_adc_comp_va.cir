* tran_adc_comp_va: the comparator, transistor level or its compiled Verilog-A view (the same
* bench for both), clocked at 1/{{tclk}} Hz (50 % duty, evaluate while CLK is high, first rising
* edge at tclk/2): input (VIP - VIN) = vid(t) from a PWL (plus an optional sine) split about
* vcm, references from ideal taps through {{rtap}} ohm each, outputs loaded by {{cload}} each, as
* benches/tran_adc_comp.cir.  0 V sources measure the currents into VIP, VIN and CLK.
* Writes tran.dat: CLK, OUTP, OUTN, vid, supply, clock and input currents.
* placeholders: dut_include pre corner temp vdd vcm vrd rtap cload tclk tr vid_pwl sin_amp
*               sin_freq trim_sources dut_line tstop tstep
{{dut_include}}
{{corner}}
.temp {{temp}}
.param vdd={{vdd}} vcm={{vcm}} vrd={{vrd}} tclk={{tclk}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clks 0 pulse(0 {vdd} {tclk/2} {tr} {tr} {tclk/2-tr} {tclk})
Vaclk clks clk dc 0
Vid vidp 0 pwl({{vid_pwl}})
Vsin vid vidp sin(0 {{sin_amp}} {{sin_freq}})
Bip vips 0 v=vcm+v(vid)/2
Bin vins 0 v=vcm-v(vid)/2
Vaip vips vip dc 0
Vain vins vin dc 0
Vtp tp 0 dc {vcm+vrd/2}
Vtn tn 0 dc {vcm-vrd/2}
Rtp tp vrp {{rtap}}
Rtn tn vrn {{rtap}}
{{trim_sources}}
{{dut_line}}
Clp outp 0 {{cload}}
Cln outn 0 {{cload}}
.control
{{pre}}
set wr_vecnames
set wr_singlescale
tran {{tstep}} {{tstop}}
let idd = -i(vdd)
let iclk = i(vaclk)
let iip = i(vaip)
let iin = i(vain)
wrdata tran.dat v(clk) v(outp) v(outn) v(vid) idd iclk iip iin
.endc
.end
