* op_adc_ladder_va: DC of a reference ladder, the transistor-level netlist or its compiled
* Verilog-A view (the same bench for both): (1) the tap voltages with the references VRP/VRN
* as ideal sources behind {{rdrv}} ohm each (the ladder bench's drivers); (2) the DC resistance
* between vrp and vrn of a second copy with 1 V across it (ideal, taps open).  Bench-only ideal
* sources.  Writes lad.dat: the ladder current, every tap, the end nodes and the 1 V current.
* placeholders: dut_include pre reslib temp vrp vrn rdrv dut_line dut_line_r vec_names
{{dut_include}}
.lib cornerRES.lib {{reslib}}
.temp {{temp}}
Vrp vrp_s 0 dc {{vrp}}
Rrp vrp_s vrp {{rdrv}}
Vrn vrn_s 0 dc {{vrn}}
Rrn vrn_s vrn {{rdrv}}
Vss vss 0 dc 0
{{dut_line}}
Vr r_p 0 dc 1
{{dut_line_r}}
.control
{{pre}}
op
let iref = -i(vrp)
let rdc = -1 / i(vr)
set wr_vecnames
set wr_singlescale
wrdata lad.dat iref rdc v(vrp) v(vrn) {{vec_names}}
.endc
.end
