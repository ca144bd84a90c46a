* mc_lna: Monte Carlo of the LNA (fixed seed {{seed}}, {{runs}} runs): per run the supply
* current and, over the band (.sp with noise through the stated match, {{npts}} points
* {{fstart}}..{{fstop}} Hz), the worst S21 (min), S11 (max), NF (max, .sp noise) and S12 (max).
* {{corner}} is either the kit's statistical process libraries combined with its mismatch
* models (typical corner: process + mismatch) or a corner's _mismatch libraries (a PVT corner:
* mismatch around that corner).  `reset` after setseed redraws the values drawn at parse time,
* so run 1 is reproducible too.
* placeholders: netlist dut corner temp vcc iref match runs seed npts fstart fstop
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xmatch p1 in match
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.control
setseed {{seed}}
reset
let runs = {{runs}}
let run = 0
let icc = unitvec(runs)
let mcs21 = unitvec(runs)
let mcs11 = unitvec(runs)
let mcnf = unitvec(runs)
let mcs12 = unitvec(runs)
dowhile run < runs
  op
  let icc[run] = -i(vcc)
  sp lin {{npts}} {{fstart}} {{fstop}} 1
  let mcs21[run] = vecmin(db(S_2_1))
  let mcs11[run] = vecmax(db(S_1_1))
  let mcnf[run] = vecmax(real(NF))
  let mcs12[run] = vecmax(db(S_1_2))
  destroy all
  reset
  let run = run + 1
end
set width=200
print icc mcs21 mcs11 mcnf mcs12 > mc.txt
.endc
.end
