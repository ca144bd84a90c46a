* mc_adc_comp_offset: input-referred offset of the comparator by Monte Carlo on the kit's mismatch
* libraries (fixed seed {{seed}}, {{runs}} runs), raw and after the offset trim.
* Each run bisects the differential input vid = VIP - VIN over +-{{span}} V in {{nbis}} clocked
* decisions (one reset + evaluate cycle each, no noise), references at vrd = VRP - VRN = {{vrd}} V:
* offset = vid at the decision threshold minus vrd.  With trim = {{trim}}, the run is then
* calibrated as the converter would do it: input held at the ideal threshold (vid = vrd), binary
* search of the trim code -{{cmax}}..{{cmax}} in {{cbits}} decisions (keep the code whose threshold
* lies just below vid), then the threshold is bisected again at that code: the residual offset.
* The mismatch values drawn while the deck is parsed are unseeded: `reset` after setseed redraws
* them, so run 1 is reproducible too; each later `reset` draws the next run.  Loop variables live
* in the const plot; each tran's plot (tran1) is read, then destroyed.
* placeholders: netlist cell trim_code trim_sources trim_nets corner temp vdd vcm vrd rtap cload tr
*               tstep tstop span nbis runs seed trim cmax cbits set_bits
.include {{netlist}}
{{corner}}
.temp {{temp}}
.param vdd={{vdd}} vcm={{vcm}} vrd={{vrd}} tr={{tr}}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
* one reset (0..0.3 ns) then evaluate from 0.3 ns for half a clock period (decision read at {{tstop}})
Vclk clk 0 pulse(0 {vdd} 0.3n {tr} {tr} 10n 20n)
Vid vid 0 dc 0
Bip vip 0 v=vcm+v(vid)/2
Bin vin 0 v=vcm-v(vid)/2
Vtp tp 0 dc {vcm+vrd/2}
Vtn tn 0 dc {vcm-vrd/2}
Rtp tp vrp {{rtap}}
Rtn tn vrn {{rtap}}
* offset-trim bits: ideal sources, 0 or vdd (code {{trim_code}})
{{trim_sources}}
Xdut vip vin vrp vrn clk {{trim_nets}} outp outn vdd vss {{cell}}
Clp outp 0 {{cload}}
Cln outn 0 {{cload}}
.control
setseed {{seed}}
reset
setplot const
let runs = {{runs}}
let nbis = {{nbis}}
let dotrim = {{trim}}
let cmax = {{cmax}}
let run = 0
let offs = unitvec(runs)
let offt = unitvec(runs)
let codes = unitvec(runs)
dowhile run lt runs
  let pass = 0
  let code = 0
  dowhile pass lt 1 + 2 * dotrim
    if pass eq 1
* calibration: input held at the ideal threshold (vid = vrd); binary search of the trim code,
* one clocked decision per step, as a foreground calibration does on the converter
      let clo = -cmax - 1
      let chi = cmax + 1
      let nsteps = 0
      dowhile nsteps lt {{cbits}}
        let code = floor((clo + chi) / 2)
{{set_bits}}
        alter vid dc = {{vrd}}
        tran {{tstep}} {{tstop}}
        let dec = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
        setplot const
        if tran1.dec gt 0
          let clo = code
        else
          let chi = code
        end
        destroy tran1
        let nsteps = nsteps + 1
      end
      let code = clo
      if code lt -cmax
        let code = -cmax
      end
      let codes[run] = code
    else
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
      if pass eq 0
        let offs[run] = (lo + hi) / 2 - {{vrd}}
      else
        let offt[run] = (lo + hi) / 2 - {{vrd}}
      end
    end
    let pass = pass + 1
  end
  reset
  let run = run + 1
end
setplot const
let run_index = vector(runs)
setscale run_index
set wr_vecnames
set wr_singlescale
wrdata mc.dat offs offt codes
.endc
.end
