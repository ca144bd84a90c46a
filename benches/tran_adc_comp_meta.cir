* tran_adc_comp_meta: {{ncomp}} copies of the comparator {{cell}}, each in its own copy of the
* tran_adc_comp bench (input split about vcm by ideal sources, references from the ideal taps
* through its own {{rtap}} ohm pair, {{cload}} F on each output), sharing only the ideal clock,
* supply and trim sources -- so the copies do not interact and one transient makes {{ncomp}}
* independent decisions.  Clock as tran_adc_comp: low (reset) for the first half period, rising
* at tclk/2, 50 % duty, edges {{tr}} s.  Copy k sees a large input (either sign) in period 0 and
* its grid input in period 1, changing at the falling edge as in tran_adc_comp.  Writes meta.dat:
* time, CLK and every copy's latch nodes lp, ln and outputs outp, outn.
* placeholders: netlist cell ncomp corner temp vdd vcm rtap cload tclk tr trim_sources trim_nets
*               options insts tstep tstop tmax vecs
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{options}}
.param vdd={{vdd}} vcm={{vcm}} tclk={{tclk}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {vdd} {tclk/2} {tr} {tr} {tclk/2-tr} {tclk})
* references: ideal taps (vrd = 0: the comparator at its threshold), one rtap pair per copy
Vtp tp 0 dc {vcm}
Vtn tn 0 dc {vcm}
* offset-trim bits: ideal sources, 0 or vdd (code 0)
{{trim_sources}}
{{insts}}
.control
set wr_vecnames
set wr_singlescale
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata meta.dat v(clk) {{vecs}}
.endc
.end
