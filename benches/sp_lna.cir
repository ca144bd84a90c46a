* sp_lna: S-parameters and noise (ngspice .sp with noise) of the LNA between 50 ohm ports,
* port 1 through the stated external input match (ideal, fixed values), port 2 at OUT.
* The Python side takes S21, S11, S22, NF (ngspice's sp noise) and mu/K from S.
* placeholders: netlist cell corner temp vcc iref match sweep fstart fstop npts
.include {{netlist}}
{{corner}}
.temp {{temp}}
.nodeset v(iref)=1.6 v(xdut.nr)=0.95 v(xdut.nb)=0.95 v(in)=0.85 v(xdut.x1)=0.85 v(xdut.col)=1.7
{{match}}
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xmatch p1 in match
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
Xdut in out vcc 0 iref {{cell}}
.control
set wr_vecnames
set wr_singlescale
sp {{sweep}} {{npts}} {{fstart}} {{fstop}} 1
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin Rn SOpt
.endc
.end
