* mc_adc_ladder: tap voltages of the reference ladder {{cell}} by Monte Carlo on the kit's
* resistor mismatch library (cornerRES.lib {{reslib}}), fixed seed {{seed}}, {{runs}} runs.
* The references are ideal sources (the bench's, not the cell's) with {{rdrv}} ohm each.
* Writes mc.dat: run index, ladder current, the end nodes and every tap voltage per run
* (one row per run).
* placeholders: netlist cell reslib temp vrp vrn rdrv runs seed ports vec_init vec_store vec_names
.include {{netlist}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
Vrp vrp_s 0 dc {{vrp}}
Rrp vrp_s vrp {{rdrv}}
Vrn vrn_s 0 dc {{vrn}}
Rrn vrn_s vrn {{rdrv}}
Vss vss 0 dc 0
Xdut {{ports}} {{cell}}
.control
setseed {{seed}}
reset
let runs = {{runs}}
let run = 0
let idx = vector(runs)
let iref = vector(runs)
{{vec_init}}
dowhile run < runs
  op
  let iref[run] = -i(vrp)
{{vec_store}}
  destroy all
  reset
  let run = run + 1
end
setscale idx
set wr_vecnames
set wr_singlescale
wrdata mc.dat iref {{vec_names}}
.endc
.end
