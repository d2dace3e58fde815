* Line step measurement, known answer
* After the rising VIN edge the output jumps 40 mV and dips 10 mV; after the
* falling edge it drops 70 mV and rises 20 mV. The worst of each edge differs,
* and the falling edge's is the larger.
* expect dev_mv 70
* expect rise_dev_mv 40
* expect fall_dev_mv 70
vout out 0 PWL(0 1.2 10u 1.2 10.1u 1.24 11u 1.19 12u 1.2 30u 1.2 30.1u 1.13 31u 1.22 32u 1.2 50u 1.2)
.control
tran 10n 50u
let edge_signal = v(out)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
.include ../../benches/linestep.meas
.endc
.end
