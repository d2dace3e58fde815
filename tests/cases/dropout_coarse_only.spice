* Dropout measurement, the finer sweep never run
* Two sweeps are expected and only the coarse one runs, so nothing may print.
* expect-missing dropout_mv
* expect-missing dropout_gate_v
vvin vin 0 1.8
bout out 0 v = min(1.2, v(vin) - 0.3)
.control
set drop_count = 0
set drop_sweeps = 2
dc vvin 1.8 1.0 -0.02
let drop_in = v(vin)
let drop_out = v(out)
let drop_gate = v(out)
.include ../../benches/dropout.meas
.endc
.end
