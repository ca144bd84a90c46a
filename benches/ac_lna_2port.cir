* ac_lna_2port: S-parameters of the LNA measured the way a bench with two 50 ohm terminations
* measures them, by two plain .ac runs instead of ngspice's .sp port machinery (the cross-check
* of sp_lna, ixla.blocks.lna.crosscheck_linear).  Port 1 is the open-circuit source Vs1 behind
* Rs1 = 50 ohm at p1, through subckt `match` (the stated input match, or an ideal DC block for the
* stability sweep) to IN; port 2 is Vs2 behind Rs2 = 50 ohm at OUT.
*   forward run: Vs1 = 1 V (AC), Vs2 = 0:  S11 = 2 V(p1)/Vs1 - 1,  S21 = 2 V(out)/Vs1
*   reverse run: Vs1 = 0, Vs2 = 1 V (AC):  S22 = 2 V(out)/Vs2 - 1, S12 = 2 V(p1)/Vs2
* Both runs solve the same operating point (the DC of both terminations is 0 V through 50 ohm,
* as in sp_lna and op_lna) and sweep the same frequency points as sp_lna.
* placeholders: netlist dut corner temp vcc iref match sweep npts fstart fstop
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{match}}
Vs1 s1 0 dc 0 ac 1
Rs1 s1 p1 50
Xmatch p1 in match
Vs2 s2 0 dc 0 ac 0
Rs2 s2 out 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
.control
set wr_vecnames
set wr_singlescale
ac {{sweep}} {{npts}} {{fstart}} {{fstop}}
wrdata fwd.dat v(p1) v(out)
alter @vs1[acmag] = 0
alter @vs2[acmag] = 1
ac {{sweep}} {{npts}} {{fstart}} {{fstop}}
wrdata rev.dat v(p1) v(out)
.endc
.end
