* Line step measurement, worst edge first
* Here the rising VIN edge gives the larger deviation (90 mV below), and the
* falling edge 30 mV above.
* expect dev_mv 90
* expect rise_dev_mv 90
* expect fall_dev_mv 30
vout out 0 PWL(0 1.2 10u 1.2 10.1u 1.11 11u 1.21 12u 1.2 30u 1.2 30.1u 1.23 31u 1.195 32u 1.2 50u 1.2)
.control
tran 10n 50u
let edge_signal = v(out)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
.include ../../benches/linestep.meas
.endc
.end
