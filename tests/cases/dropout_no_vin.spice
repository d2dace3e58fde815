* Dropout measurement, VIN missing
* The sweep never names drop_in, so the crossing cannot be bracketed and nothing may print.
* expect-missing dropout_mv
* expect-missing dropout_gate_v
vvin vin 0 1.8
bout out 0 v = min(1.2, v(vin) - 0.3)
.control
set drop_count = 0
set drop_sweeps = 1
dc vvin 1.8 1.0 -0.002
let drop_out = v(out)
let drop_gate = v(out)
.include ../../benches/dropout.meas
.endc
.end
