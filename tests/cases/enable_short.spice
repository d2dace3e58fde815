* Enable measurement, run too short
* The transient stops at 90 us, before the final window, so nothing may print.
* expect-missing dev_pct
* expect-missing overshoot_mv
vout out 0 PWL(0 0 20u 0 25u 1.2 90u 1.2)
.control
tran 10n 90u
let enable_out = v(out)
let enable_pin = v(out)
let enable_fold = v(out)
let enable_foldr = v(out)
let enable_rise = 20e-6
let enable_stop = 100e-6
.include ../../benches/enable.meas
.endc
.end
