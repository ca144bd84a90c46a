* Test input for the Verilog-A view: a 4-unit array netlist with lumped strap resistors at the
* terminals (RB 3 ohm, RE 0.5 ohm, RC 1.5 ohm), the form a layout netlist with strap R takes.
.subckt hbt_array_n4 C B E SUB
RB B b1 3
RE e1 E 0.5
RC C c1 1.5
XQ0 c1 b1 e1 SUB npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 c1 b1 e1 SUB npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 c1 b1 e1 SUB npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 c1 b1 e1 SUB npn13G2 Nx=1 le=0.9u we=0.07u
.ends hbt_array_n4
