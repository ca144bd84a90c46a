Inputs of tests/test_gates_adc.py (the flash converter adc_b6's gates); each test cuts or garbles
its own copy.

    static_typ/, static_ff_hot/
               tran_adc_static.cir's output (static.txt: `print code lo hi target raw`;
               power.dat: the power phase's `wrdata`) as ngspice wrote it for adc_b6's schematic
               slice array, short form (7 raw bisections over +-12 LSB, calibration, 4 transition
               bisections over target +-0.5 LSB) at typ and at ff_hot (at ff_hot 7 transitions
               end at the bracket's edge: 5, 11, 52 low, 10, 53, 55, 58 high)
    split_print.txt
               an ngspice `print d0 ... d8 > file` wider than `set width`: ngspice splits it
               into two tables, each with its own Index column
    adc_sch_ci.json
               adc_b6's results at typ and ff_hot in characterize()'s form, cut from the main
               job's build/results/adc_sch.json (fresh clone of afe8805, results 03a81abbd1fa) from
               which docs/adc_datasheet.md was published, so every figure prints as the datasheet
               prints it; cut again from the next main job whenever the datasheet is published
