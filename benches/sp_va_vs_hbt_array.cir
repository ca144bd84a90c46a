* sp_va_vs_hbt_array: two-port S/Y parameters and ngspice's noise figure at 50 ohm of a device in
* common emitter (E and SUB grounded): either the transistor-level array (kit npn13G2 units, biased
* at VBE/VCE through ideal feeds lfeed, AC-coupled by ideal cblock) or its compiled Verilog-A
* small-signal model (linear, no DC: the same bench with VBE = VCE = 0).  Bench-only ideal parts.
* Keep lfeed ~1 mH, cblock ~1 uF: 1 H / 1 F make the sp matrix ill-conditioned (Y jitters ~1e-3).
* The Y written here include the feeds; ixla.blocks.array.va de-embeds them for the extraction.
* placeholders: corner temp vbe vce dut_include dut_line pre sweep lfeed cblock
.lib cornerHBT.lib {{corner}}
.temp {{temp}}
{{dut_include}}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cb1 p1 b {{cblock}}
Lb1 b vb {{lfeed}}
Vbb vb 0 dc {{vbe}}
Cb2 p2 c {{cblock}}
Lb2 c vc {{lfeed}}
Vcc vc 0 dc {{vce}}
{{dut_line}}
.control
{{pre}}
set wr_vecnames
set wr_singlescale
op
sp {{sweep}} 1
wrdata sp.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 S_1_1 S_1_2 S_2_1 S_2_2 NF NFmin Rn
.endc
.end
