* tran_adc_comp_trim: threshold of the comparator at every offset-trim code -{{cmax}}..{{cmax}}
* (nominal devices, no noise): per code, bisection of vid = VIP - VIN over +-{{span}} V in
* {{nbis}} clocked decisions, references at vrd = {{vrd}} V.  Writes the threshold minus vrd per code.
* placeholders: netlist cell trim_code trim_sources trim_nets corner temp vdd vcm vrd rtap cload tr
*               tstep tstop span nbis cmax set_bits
.include {{netlist}}
{{corner}}
.temp {{temp}}
.param vdd={{vdd}} vcm={{vcm}} vrd={{vrd}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {vdd} 0.3n {tr} {tr} 10n 20n)
Vid vid 0 dc 0
Bip vip 0 v=vcm+v(vid)/2
Bin vin 0 v=vcm-v(vid)/2
Vtp tp 0 dc {vcm+vrd/2}
Vtn tn 0 dc {vcm-vrd/2}
Rtp tp vrp {{rtap}}
Rtn tn vrn {{rtap}}
{{trim_sources}}
Xdut vip vin vrp vrn clk {{trim_nets}} outp outn vdd vss {{cell}}
Clp outp 0 {{cload}}
Cln outn 0 {{cload}}
.control
setplot const
let nbis = {{nbis}}
let cmax = {{cmax}}
let thr = unitvec(2 * cmax + 1)
let code = -cmax
dowhile code le cmax
{{set_bits}}
  let lo = {{vrd}} - {{span}}
  let hi = {{vrd}} + {{span}}
  let k = 0
  dowhile k lt nbis
    let mid = (lo + hi) / 2
    alter vid dc = mid
    tran {{tstep}} {{tstop}}
    let dec = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    setplot const
    if tran1.dec gt 0
      let hi = mid
    else
      let lo = mid
    end
    destroy tran1
    let k = k + 1
  end
  let thr[code + cmax] = (lo + hi) / 2 - {{vrd}}
  let code = code + 1
end
let code_index = vector(2 * cmax + 1) - cmax
setscale code_index
set wr_vecnames
set wr_singlescale
wrdata trim.dat thr
.endc
.end
