* tran_adc_enc: transistor-level functional test of the encoder {{cell}} at {{corner}}, {{temp}} C,
* VDD = {{vdd}} V, clock {{fs}} Hz.  The thermometer inputs are ideal sources (0 ohm, {{tr}} s
* edges) that change {{tin}} s after each rising clock edge, as held comparator outputs would;
* pattern i is applied in cycle i and registered at the next rising edge (one clock latency).
* The clock is an ideal source (0 ohm, {{tr}} s edges) into the encoder's own clock buffer.
* Writes enc.dat: time, clock, outputs d<j>, the flip-flop inputs and the supply current.
* placeholders: netlist cell corner temp vdd fs tr tin tstop tstep ports sources vec_names
.include {{netlist}}
.lib cornerMOSlv.lib {{corner}}
.temp {{temp}}
.option reltol=1e-3
Vdd vdd 0 dc {{vdd}}
Vss vss 0 dc 0
Vclk clk 0 pulse(0 {{vdd}} 0 {{tr}} {{tr}} '0.5/{{fs}}-{{tr}}' '1/{{fs}}')
{{sources}}
Xdut {{ports}} {{cell}}
.control
tran {{tstep}} {{tstop}}
set wr_vecnames
set wr_singlescale
wrdata enc.dat v(clk) {{vec_names}} i(vdd)
.endc
.end
