* op_lna: operating point of the LNA with 50 ohm terminations: supply current, IREF node,
* and VCE/VBE of every npn13G2 (read from the device nodes in Python), and each kit resistor's
* current and self-heating rise (res.txt).
* placeholders: netlist cell corner temp vcc iref match
.include {{netlist}}
{{corner}}
.temp {{temp}}
.nodeset v(iref)=1.6 v(xdut.nr)=0.95 v(xdut.nb)=0.95 v(in)=0.85 v(xdut.x1)=0.85 v(xdut.col)=1.7
{{match}}
Rs p1 0 50
Xmatch p1 in match
Rl out 0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
Xdut in out vcc 0 iref {{cell}}
.control
set wr_vecnames
op
print all > op.txt
print -i(vcc) > icc.txt
* every OSDI device's body current, thermal rise and power (kit resistors: ixla.signoff.res_rating)
show n : ibody dt_et power > res.txt
.endc
.end
