# Ixla xschemrc: the kit's xschemrc (kit symbols, $MODELS_NGSPICE), then the LNA's build folder.
# Open the testbench:  cd xschem && xschem lna_tb.sch    (needs PDK_ROOT, PDK=ihp-sg13g2)
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {[info exists env(IXLA_ROOT)]} { set IXLA_ROOT $env(IXLA_ROOT) } else {
  set IXLA_ROOT [file normalize [file dirname [file dirname [info script]]]] }
foreach d [glob -nocomplain -type d $IXLA_ROOT/build/cells/lna_n*] { append XSCHEM_LIBRARY_PATH :$d }
set netlist_dir $IXLA_ROOT/build/xschem
