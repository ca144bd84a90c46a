* tran_adc_ladder_kick: settling of the reference ladder {{cell}} after comparator kickback.
* Every tap carries {{per_tap}} comparator reference-input devices (kit sg13_lv_nmos
* w={{lw}}u l={{ll}}u ng={{lng}}, drain at VDD, source at the 0.1 V tail: saturation) and is
* kicked through {{ckb}} F from a node swinging {{swing}} V in {{edge}} s at each clock edge
* (falling at the evaluation edge t={{t1}}, rising at the reset edge t={{t2}}): all taps at once,
* same sign (worst case).  References: ideal sources with {{rdrv}} ohm output resistance.
* Writes kick.dat: time and every tap voltage.
* placeholders: netlist cell corner reslib temp vrp vrn rdrv ports loads ckb swing edge t1 t2 tstop tstep per_tap lw ll lng vec_names
.include {{netlist}}
.lib cornerRES.lib {{reslib}}
.lib cornerMOSlv.lib {{corner}}
.temp {{temp}}
.option reltol=1e-4 abstol=1e-12 vntol=1e-7
Vrp vrp_s 0 dc {{vrp}}
Rrp vrp_s vrp {{rdrv}}
Vrn vrn_s 0 dc {{vrn}}
Rrn vrn_s vrn {{rdrv}}
Vss vss 0 dc 0
Vdd vdd 0 dc 1.2
Vtail tail 0 dc 0.1
Vkick kick 0 pwl(0 {{swing}} {{t1}} {{swing}} '{{t1}}+{{edge}}' 0 {{t2}} 0 '{{t2}}+{{edge}}' {{swing}})
Xdut {{ports}} {{cell}}
{{loads}}
.control
tran {{tstep}} {{tstop}}
set wr_vecnames
set wr_singlescale
wrdata kick.dat {{vec_names}}
.endc
.end
