* tran_adc_enc_va: the encoder {{cell}}, transistor level or its compiled Verilog-A view (the
* same bench for both), at {{corner}}, {{temp}} C, VDD = {{vdd}} V, clock {{fs}} Hz, as
* benches/tran_adc_enc.cir: thermometer inputs from ideal sources ({{tr}} s edges) changing
* {{tin}} s after each rising clock edge, pattern i applied in cycle i and registered at the next
* rising edge.  Writes enc.dat: clock, outputs d<j>, supply current.
* placeholders: dut_include pre dut_line corner temp vdd fs tr tin tstop tstep sources vec_names
{{dut_include}}
.lib cornerMOSlv.lib {{corner}}
.temp {{temp}}
.option reltol=1e-3
Vdd vdd 0 dc {{vdd}}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {{vdd}} 0 {{tr}} {{tr}} '0.5/{{fs}}-{{tr}}' '1/{{fs}}')
{{sources}}
{{dut_line}}
.control
{{pre}}
tran {{tstep}} {{tstop}}
set wr_vecnames
set wr_singlescale
wrdata enc.dat v(clk) {{vec_names}} i(vdd)
.endc
.end
