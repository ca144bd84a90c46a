Outputs of the LNA benches (lna_n64 schematic, short form, typical corner) as ngspice wrote
them, read by tests/test_gates_sim.py; each test cuts or garbles its own copy.

    op.txt     op_lna.cir `print all > op.txt`: the nodes of the cell and the bench, and three
               branch currents (the device-internal lines of the listing left out)
    icc.txt    op_lna.cir `print -i(vcc) > icc.txt`
    mc.txt     mc_lna.cir `print icc mcs21 mcs11 mcnf mcs12 > mc.txt` (20 runs)
    sp.dat     sp_lna.cir `wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin Rn SOpt` (band, 11 points)
    noise.dat  noise_lna.cir `wrdata noise.dat inoise_spectrum onoise_spectrum`
