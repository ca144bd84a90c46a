* tran_adc_gates_va: every encoder gate cell at once, the transistor-level cells or their
* compiled Verilog-A views (the same bench for both): each cell's inputs from ideal PWL sources
* ({{tr}} s edges) stepping through its truth table (the flip-flop: d changing while clk is low,
* clk at half the step rate), each output loaded by {{cload}}.  Bench-only ideal sources.
* Writes gates.dat: every input and output.
* placeholders: dut_include pre corner temp vdd tr cload sources dut_lines loads tstop tstep vec_names
{{dut_include}}
.lib cornerMOSlv.lib {{corner}}
.temp {{temp}}
Vdd vdd 0 dc {{vdd}}
Vss vss 0 dc 0
{{sources}}
{{dut_lines}}
{{loads}}
.control
{{pre}}
set wr_vecnames
set wr_singlescale
tran {{tstep}} {{tstop}}
wrdata gates.dat {{vec_names}}
.endc
.end
