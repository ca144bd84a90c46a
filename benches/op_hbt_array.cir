* op_hbt_array: operating point of an npn13G2 array and of one of its units at a set collector
* current, for the small-signal (.va) extraction.  Two independent servo circuits, same deck:
*  - array: base at 0 V through a 0 V sense source, emitter pulled by Ic_total + I(base) (so the
*    collector carries exactly Ic_total), collector and substrate follow the emitter by VCE and 0 V
*    (ideal VCVS), so VCE and VBE are the terminal values of the array;
*  - unit: the same servo around one kit npn13G2 (Nx=1) at Ic_total/N: its VBIC internals
*    (gm, gpi, gx = 1/rbi, junction+diffusion capacitances, temperature rise) are read here.
* Ideal sources belong to the bench.  placeholders: corner temp ic ic_unit vce dut_include dut_line
.lib cornerHBT.lib {{corner}}
.temp {{temp}}
{{dut_include}}
* --- array servo
Vbsa 0 ba 0
Iea ea 0 dc {{ic}}
Fea ea 0 Vbsa 1
Eca ca xa ea 0 1
Vxa xa 0 dc {{vce}}
Esa sa 0 ea 0 1
Vmca ca cda 0
{{dut_line}}
* --- unit servo
Vbsu 0 bu 0
Ieu eu 0 dc {{ic_unit}}
Feu eu 0 Vbsu 1
Ecu cu xu2 eu 0 1
Vxu xu2 0 dc {{vce}}
Esu su 0 eu 0 1
Xu cu bu eu su npn13G2 Nx=1 le=0.9u we=0.07u
.control
op
let u_gm = @q.xu.qnpn13g2[gm]
let u_gpi = @q.xu.qnpn13g2[gpi]
let u_go = @q.xu.qnpn13g2[go]
let u_gx = @q.xu.qnpn13g2[gx]
let u_cbe = @q.xu.qnpn13g2[cbe]
let u_cbc = @q.xu.qnpn13g2[cbc]
let u_cbep = @q.xu.qnpn13g2[cbep]
let u_cbcp = @q.xu.qnpn13g2[cbcp]
let u_ic = @q.xu.qnpn13g2[ic]
let u_ib = @q.xu.qnpn13g2[ib]
let a_vbe = -v(ea)
let a_ic = i(vmca)
let a_ib = i(vbsa)
echo "OPV u_gm=$&u_gm u_gpi=$&u_gpi u_go=$&u_go u_gx=$&u_gx"
echo "OPV u_cbe=$&u_cbe u_cbc=$&u_cbc u_cbep=$&u_cbep u_cbcp=$&u_cbcp"
echo "OPV u_ic=$&u_ic u_ib=$&u_ib u_dt=$&v(xu.t)"
echo "OPV a_vbe=$&a_vbe a_ic=$&a_ic a_ib=$&a_ib"
.endc
.end
