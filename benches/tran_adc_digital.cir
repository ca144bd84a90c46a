* tran_adc_digital: power of the digital part of the flash converter {{cell}} at fs = 1/{{tclk}}:
* the clock buffers (CLK -> CKC, loaded by {{cckc}} F: the comparators' clock-input charge per edge
* as measured on the slice array over VDD; CLK -> CKS), the {{nslices}} synchronising flip-flops and
* the encoder, exactly as in the converter's netlist.  The comparator outputs are ideal sources
* (edges {{tr}} s, changing {{tchg}} s after each rising edge) with the thermometer codes of a
* near-Nyquist sine, so the flip-flops and the encoder toggle as in operation.  The trim storage is
* static after calibration (leakage only) and is not simulated here.
* Writes digital.dat: time, CLK, the supply current, the outputs.
* placeholders: netlist cell corner temp vdd tclk thalf thigh tr tchg cckc nslices insts sources tstop
*               tmax extra
.include {{netlist}}
{{corner}}
.temp {{temp}}
.option method=gear
.param vdd={{vdd}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {vdd} {{thalf}} {tr} {tr} {{thigh}} {{tclk}})
{{sources}}
{{insts}}
Cckc ckc 0 {{cckc}}
.control
set wr_vecnames
set wr_singlescale
tran 5p {{tstop}} 0 {{tmax}}
let idd = -i(vdd)
wrdata digital.dat v(clk) idd {{extra}}
.endc
.end
