v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=Vp1 value="dc 0 ac 1 portnum 1 z0 50"}
C {devices/ind.sym} 120 0 0 0 {name=Lm0 value=1.833e-09 m=1}
C {devices/capa.sym} 240 0 0 0 {name=Cm1 value=1.004e-12 m=1}
C {devices/ind.sym} 360 0 0 0 {name=Lm2 value=4.074e-09 m=1}
C {devices/capa.sym} 480 0 0 0 {name=Cm3 value=8.902e-13 m=1}
C {devices/ind.sym} 600 0 0 0 {name=Lm4 value=1.542e-09 m=1}
C {devices/capa.sym} 720 0 0 0 {name=Cm5 value=9.48e-12 m=1}
C {lna_n64.sym} 1040 0 0 0 {name=lna}
C {devices/vsource.sym} 1290 0 0 0 {name=Vp2 value="dc 0 ac 0 portnum 2 z0 50"}
C {devices/vsource.sym} 1040 -250 0 0 {name=Vcc value=2.5}
C {devices/isource.sym} 890 -250 0 0 {name=Iref value=0.000125}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=p1}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l4 sig_type=std_logic lab=m0}
C {devices/gnd.sym} 240 30 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l6 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 360 30 0 0 {name=l7 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l8 sig_type=std_logic lab=m2}
C {devices/gnd.sym} 480 30 0 0 {name=l9 lab=GND}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l12 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 720 30 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 940 -26.6667 0 0 {name=l14 sig_type=std_logic lab=d_in}
C {devices/lab_pin.sym} 940 26.6667 0 0 {name=l15 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l16 sig_type=std_logic lab=d_out}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l17 sig_type=std_logic lab=d_vcc}
C {devices/lab_pin.sym} 1013.3333 100 0 0 {name=l18 sig_type=std_logic lab=d_gndrf}
C {devices/lab_pin.sym} 1066.6667 100 0 0 {name=l19 sig_type=std_logic lab=d_gndb}
C {devices/lab_pin.sym} 1290 -30 0 0 {name=l20 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 1290 30 0 0 {name=l21 lab=GND}
C {devices/lab_pin.sym} 1040 -280 0 0 {name=l22 sig_type=std_logic lab=VCC}
C {devices/gnd.sym} 1040 -220 0 0 {name=l23 lab=GND}
C {devices/gnd.sym} 890 -280 0 0 {name=l24 lab=GND}
C {devices/lab_pin.sym} 890 -220 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {devices/code_shown.sym} 0 200 0 0 {name=SIM only_toplevel=true
format="tcleval( @value )"
value="** lna_n64: transistor-level cell (swap for the Verilog-A view: .include $::IXLA_ROOT/build/cells/lna_n64/lna_n64_va.spice)
.include $::IXLA_ROOT/build/cells/lna_n64/lna_n64.spice
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.include $::MODELS_NGSPICE/diodes.lib
.temp 27
* package model (stated, ixla.blocks.lna.package): bond wires and pads
Lpk_in in pk_in 9.72506e-10
Rpk_in pk_in d_in 0.194398
Cpad_in d_in d_gndb 4.25453e-14
* IREF: not bonded (driven on the die)
Lpk_out out pk_out 9.72506e-10
Rpk_out pk_out d_out 0.194398
Cpad_out d_out d_gndb 4.25453e-14
Lpk_vcc vcc pk_vcc 7.26268e-10
Rpk_vcc pk_vcc d_vcc 0.0971992
Cpad_vcc d_vcc d_gndb 8.50906e-14
Lpk_gndrf 0 pk_gndrf 1.82433e-10
Rpk_gndrf pk_gndrf d_gndrf 0.0220907
Cpad_gndrf d_gndrf d_gndb 1.70181e-13
Lpk_gndb 0 pk_gndb 1.82433e-10
Rpk_gndb pk_gndb d_gndb 0.0220907
.nodeset v(iref)=1.6 v(in)=0.85
.control
op
print -i(vcc)
sp dec 20 0.05e9 20e9 1
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp s21_2g find s21db at=2e9
meas sp nf_2g find NF at=2e9
write lna_tb.raw
.endc
"}
T {lna_n64: stated external input match (ideal, fixed values) from the 50 ohm port to IN; VCC 2.5 V, IREF 125 uA (typ corner)} 0 -400 0 0 0.4 0.4 {}
