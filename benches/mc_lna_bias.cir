* mc_lna_bias: Monte Carlo on the kit's mismatch libraries (fixed seed {{seed}}, {{runs}} runs):
* supply current, the input-device bias and NF at the middle of {{fnf}}..{{fnf2}} Hz per run (.sp noise through the match).
* placeholders: netlist dut corner temp vcc iref match runs seed fnf fnf2
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
* The mismatch values drawn while the deck is parsed are unseeded: `reset` after setseed redraws
* them, so run 1 is reproducible too.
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
let vin = unitvec(runs)
let mcnf = unitvec(runs)
let mcs21 = unitvec(runs)
dowhile run < runs
  op
  let icc[run] = -i(vcc)
  let vin[run] = v(in)
  sp lin 3 {{fnf}} {{fnf2}} 1
  let mcnf[run] = real(NF[1])
  let mcs21[run] = db(S_2_1[1])
  destroy all
  reset
  let run = run + 1
end
set width=200
print icc vin mcnf mcs21 > mc.txt
.endc
.end
