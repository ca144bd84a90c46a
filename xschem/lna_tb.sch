v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=Vp1 value="dc 0 ac 1 portnum 1 z0 50"}
C {devices/ind.sym} 120 0 0 0 {name=Lm0 value=2.476e-09 m=1}
C {devices/capa.sym} 240 0 0 0 {name=Cm1 value=1.26e-12 m=1}
C {devices/ind.sym} 360 0 0 0 {name=Lm2 value=5.658e-09 m=1}
C {devices/capa.sym} 480 0 0 0 {name=Cm3 value=1.197e-12 m=1}
C {devices/ind.sym} 600 0 0 0 {name=Lm4 value=5.498e-09 m=1}
C {devices/capa.sym} 720 0 0 0 {name=Cm5 value=9.682e-14 m=1}
C {devices/ind.sym} 840 0 0 0 {name=Lm6 value=1.96e-07 m=1}
C {devices/capa.sym} 960 0 0 0 {name=Cm7 value=8.425e-12 m=1}
C {lna_n64.sym} 1280 0 0 0 {name=lna}
C {devices/vsource.sym} 1530 0 0 0 {name=Vp2 value="dc 0 ac 0 portnum 2 z0 50"}
C {devices/vsource.sym} 1280 -250 0 0 {name=Vcc value=2.5}
C {devices/isource.sym} 1130 -250 0 0 {name=Iref value=0.000125}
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
C {devices/gnd.sym} 720 30 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l14 sig_type=std_logic lab=m4}
C {devices/gnd.sym} 840 30 0 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l16 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 960 30 0 0 {name=l17 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 -26.6667 0 0 {name=l18 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 26.6667 0 0 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l21 sig_type=std_logic lab=VCC}
C {devices/gnd.sym} 1280 100 0 0 {name=l22 lab=GND}
C {devices/lab_pin.sym} 1530 -30 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 1530 30 0 0 {name=l24 lab=GND}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l25 sig_type=std_logic lab=VCC}
C {devices/gnd.sym} 1280 -220 0 0 {name=l26 lab=GND}
C {devices/gnd.sym} 1130 -280 0 0 {name=l27 lab=GND}
C {devices/lab_pin.sym} 1130 -220 0 0 {name=l28 sig_type=std_logic lab=IREF}
C {devices/code_shown.sym} 0 200 0 0 {name=SIM only_toplevel=true
format="tcleval( @value )"
value="** lna_n64: transistor-level cell (swap for the Verilog-A view: .include $::IXLA_ROOT/build/cells/lna_n64/lna_n64_va.spice)
.include $::IXLA_ROOT/build/cells/lna_n64/lna_n64.spice
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.temp 27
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
