* tran_adc_sine: coherent sine on the flash converter {{cell}}, decided at transistor level sample by
* sample, in ONE ngspice session.  The slice array is the converter's analog part (both reference
* ladders {{ladder}}, VRP = {{vrp}} V / VRN = {{vrn}} V through {{rdrv}} ohm, all {{nslices}} comparators
* {{comp}} on their taps, each holding its calibrated trim code from sources), and each comparator
* has its own input: vid_k(t) = off_k + amp_k sin(2 pi {{fin}} (t - te) + ph_k), split about vcm
* through {{rsrc}} ohm per side, te = the evaluation edge (CLK low until 0.3 ns).  A sample n of the
* sine, v_n = A sin(2 pi fin t_n) at t_n = n/fs (+ the clock jitter of edge n), is decided by slice k
* with off_k = 0, amp_k = A, ph_k = 2 pi fin t_n: the input moves through the comparator's aperture
* as the converter's does.  Only the (sample, slice) pairs within {{margin}} V of the slice's
* threshold are simulated (the others are decided by more than the dynamic error); each step
* gives every slice one pair, {{nsteps}} steps; a slice without a pair in a step takes the sample
* of the nearest slice that has one (its neighbours decide as in the converter at that sample).
* Writes sine.txt (decision per slice per step).
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc tr nslices
*               slices fin margin nsteps steps tmax options
.include {{netlist}}
{{corner}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
.option method=gear
{{options}}
.param vdd={{vdd}} vcm={{vcm}} tr={{tr}} te={0.3n + {{tr}}/2}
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
