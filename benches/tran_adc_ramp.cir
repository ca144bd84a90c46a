* tran_adc_ramp: slow-ramp code histogram of the flash converter {{cell}}, decided at transistor level
* near each slice's threshold, in ONE ngspice session.  The slice array is the converter's analog
* part (both reference ladders {{ladder}}, VRP = {{vrp}} V / VRN = {{vrn}} V through {{rdrv}} ohm, all
* {{nslices}} comparators {{comp}} on their taps, each holding its calibrated trim code from sources),
* each comparator with its own input vid_k (split about vcm through {{rsrc}} ohm per side), as in
* tran_adc_static.  A ramp sample n, v_n = v_0 + n dv (dv = {{dv}} V per clock period), is decided
* by slice k with vid_k = v_n: CLK low until 0.3 ns (reset), one evaluation of half a period at fs,
* the decision read at its end ({{tdec}} s).  Only (sample, slice) pairs near the slice's threshold
* are simulated ({{window}}), in {{groups}} group(s) of adjacent slices, one group after the other:
* each step gives every slice of the group one pair while the other slices take the sample of the
* nearest active slice (they decide as the converter's comparators do at that sample), {{nsteps}}
* steps (ixla/blocks/adc/crosscheck_static.py: the passes, the samples decided without simulation,
* and the bench's own check of them).
* Writes ramp.txt (decision per slice per step).
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc tr nslices
*               slices dv window groups tdec nsteps steps tmax options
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
set width=2000
set height=100000
set nobreak
setplot const
{{steps}}
.endc
.end
