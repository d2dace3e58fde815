* Enable measurement, run too short
* The transient stops at 270 us, before the final window, so nothing may print.
* expect-missing dev_pct
* expect-missing overshoot_mv
* expect-missing vout_off_mv
* expect-missing pulse_dev_pct
vout out 0 PWL(0 0 20u 0 25u 1.2 270u 1.2)
.control
set num_threads=1
tran 10n 270u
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
