* Model comparison step measurement, run cut short
* The transient ends at 45 us, before the last window, so nothing may print.
* expect-missing step_undershoot_mv
* expect-missing step_overshoot_mv
vout n_out 0 PWL(0 1.2 10u 1.2 10.1u 1.15 10.5u 1.24 12u 1.2 30u 1.2 30.1u 1.08 31u 1.22 33u 1.2 45u 1.2)
.control
tran 10n 45u
let edge_signal = v(n_out)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
.include ../../benches/edges.meas
.include ../../model/step.meas
.endc
.end
