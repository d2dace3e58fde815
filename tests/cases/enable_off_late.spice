* Enable measurement, the later off window worse
* VOUT sits at 2 mV in the first off window and 7 mV in the second, so the
* disabled output must read 7 mV. The rest is flat at 1.2 V once enabled.
* expect vout_off_mv 7 0.01
* expect overshoot_mv 0 0.05
vout out 0 PWL(0 0 14u 0 15u 0.002 16u 0 20u 0 30u 1.2 100u 1.2 101u 0 124u 0 125u 0.007 126u 0
+ 130u 0 140u 1.2 200u 1.2 201u 0.5 210u 1.2 280u 1.2)
.control
set num_threads=1
tran 10n 280u
let enable_out = v(out)
let enable_pin = v(out)
let enable_fold = v(out)
let enable_foldr = v(out)
let enable_rise = 20e-6
let enable_fall = 100e-6
let enable_again = 130e-6
let enable_pulse = 200e-6
let enable_stop = 280e-6
.include ../../benches/enable.meas
.endc
.end
