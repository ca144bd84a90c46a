* pvt_lna: one process corner and temperature of the PVT matrix at every supply of it, in one
* ngspice run (the kit's models load once).  Three copies of the LNA, each on its own supply and
* reference source, serve the three benches of sp_lna/noise_lna/op_lna:
*   A  through the stated match between 50 ohm ports 1, 2: band S-parameters, and the
*      operating point (supply current, device voltages; instance Xdut as in op_lna)
*   W  between 50 ohm ports 3, 4 behind an ideal DC block: mu/K over 0.05-20 GHz (sp_lna wide)
*   N  driven by Vin + Rs 50 through the match, noiseless 50 ohm load: .noise (noise_lna)
* The ports of A and W form one 4-port; A and W share only ground, so S of each pair is that
* copy's two-port.  The control block (generated) sets the supplies, then runs op, the
* two sp sweeps and the noise sweep per point, writing op_<k>.txt icc_<k>.txt spb_<k>.dat
* spw_<k>.dat noise_<k>.dat.
* placeholders: netlist dut dutw dutn corner temp match vcc iref points
* dut, nodeset: instance Xdut of the cell on its pins (and the bias nodes' start values), behind the design's stated package model
* where it has one (bond wires and pads, ixla.blocks.lna.package)
.include {{netlist}}
{{corner}}
.temp {{temp}}
{{nodeset}}
{{nodesetw}}
{{nodesetn}}
{{match}}
.subckt dcblock a b
Cblock a b 1
.ends dcblock
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xmatch p1 in match
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Vcc vcc 0 dc {{vcc}}
Iref 0 iref dc {{iref}}
{{dut}}
Vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
Xblk p3 inw dcblock
Vp4 outw 0 dc 0 ac 0 portnum 4 z0 50
Vccw vccw 0 dc {{vcc}}
Irefw 0 irefw dc {{iref}}
{{dutw}}
Vin src 0 dc 0 ac 1
Rs src p1n 50
Xmatchn p1n inn match
Rl outn 0 50 noisy=0
Vccn vccn 0 dc {{vcc}}
Irefn 0 irefn dc {{iref}}
{{dutn}}
.control
set wr_vecnames
set wr_singlescale
{{points}}
.endc
.end
