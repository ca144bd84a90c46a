* tran_adc_static: static transfer of the flash converter {{cell}} (foreground calibration, then
* code-transition search) in ONE ngspice session.  The slice array is the converter's analog part
* (the converter's comparators and ladders without its logic): both reference ladders ({{ladder}}, VRP = {{vrp}} V, VRN = {{vrn}} V
* through {{rdrv}} ohm each) and all {{nslices}} comparators ({{comp}}) on their taps, but each
* comparator with its own input pair (vid_k split about vcm through {{rsrc}} ohm per side) and
* its ten trim bits from sources (0 or vdd), so that every slice takes one step of its own search
* in the same clocked decision (CLK low until 0.3 ns: reset; then one evaluation; decisions read
* at the end).  Search (the control loop below, all slices in parallel):
*   raw          {{nraw}} decisions: bisection of every untrimmed threshold over ideal +- {{rspan}} V;
*                the calibration targets are the least-squares line through these thresholds
*                (the converter's gain and offset are not trimmed, only its non-linearity and
*                the random offsets); without this phase the targets are the ideal thresholds
*   calibration  {{ncal}} decisions: input at the slice's target, binary search of the signed
*                trim code in -32..31, keeping the largest code whose decision is 1
*                (code -> bits: TP<i> = bit i of |c| if c > 0, TN<i> if c < 0)
*   transitions  {{nbis}} decisions: bisection of the slice's threshold over target +- {{span}} V
*   power        clock periods at fs (to {{tpow}} s) with every input at its target: supply,
*                reference and clock-source currents of the analog part (comparators, ladders;
*                the comparators' clock input is driven by the CKC buffer, see tran_adc_digital)
* Writes static.txt (code, lo, hi, target, raw threshold per slice) and power.dat.
* placeholders: netlist comp ladder cell corner reslib temp vdd vcm vrp vrn rdrv rsrc tr nslices
*               slices ideal alters decide tdec nraw nraw1 rspan ncal ncal1 n2 nbis nsteps span
*               tclk thigh tpow tmax options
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
set width=400
set height=100000
set nobreak
setplot const
let ideal = {{ideal}}
let kk = vector(length(ideal))
let target = ideal
let raw = ideal
let code = ideal*0
let clo = ideal*0 - 32
let chi = ideal*0 + 32
let rlo = ideal - {{rspan}}
let rhi = ideal + {{rspan}}
let lo = ideal - {{span}}
let hi = ideal + {{span}}
let vid = ideal
let dec = ideal*0
let mag = ideal*0
let vsup = {{vdd}}
let step = 0
while step lt {{nsteps}}
  if step lt {{nraw}}
    let const.vid = (const.rlo + const.rhi)/2
  else
    if step lt {{n2}}
      let const.code = floor((const.clo + const.chi)/2)
      let const.vid = const.target
    else
      let const.vid = (const.lo + const.hi)/2
    end
  end
  let const.mag = abs(const.code)
{{alters}}
  tran 10p {{tdec}} 0 {{tmax}}
  let npt = length(time)
{{decide}}
  setplot const
  if step lt {{nraw}}
    let rhi = dec*vid + (1-dec)*rhi
    let rlo = dec*rlo + (1-dec)*vid
    if step eq {{nraw1}}
      let raw = (rlo + rhi)/2
      let kb = mean(kk)
      let tb = mean(raw)
      let sl = mean((kk-kb)*(raw-tb))/mean((kk-kb)*(kk-kb))
      let target = tb + sl*(kk-kb)
      let lo = target - {{span}}
      let hi = target + {{span}}
    end
  else
    if step lt {{n2}}
      let clo = dec*code + (1-dec)*clo
      let chi = dec*chi + (1-dec)*code
      if step eq {{ncal1}}
        let code = clo
        let code = code*(code gt -31) + (-31)*(code le -31)
        let mag = abs(code)
      end
    else
      let hi = dec*vid + (1-dec)*hi
      let lo = dec*lo + (1-dec)*vid
    end
  end
  destroy all
  let step = step + 1
end
print code lo hi target raw > static.txt
let vid = target
let mag = abs(code)
{{alters}}
alter @vclk[pulse] = [ 0 {{vdd}} 0.3n {{tr}} {{tr}} {{thigh}} {{tclk}} ]
tran 10p {{tpow}} 0 {{tmax}}
let idd = -i(vdd)
let irp = -i(vrp)
let irn = -i(vrn)
let iclk = -i(vclk)
set wr_vecnames
set wr_singlescale
wrdata power.dat v(clk) idd irp irn iclk
.endc
.end
