* Short-circuit measurement, output that never folds
* VOUT holds 1.2 V through the ramp, so no limit may print.
* expect-missing limit_ma
vout out 0 PWL(0 1.2 10u 1.2 10.001u 0 30u 0 31u 1.2 150u 1.2)
vpin pin 0 PWL(0 10m 10u 10m 10.001u 100m 12u 40m 30u 40m 30.001u 10m 90u 10m 130u 60m 150u 60m)
vhold hold 0 PWL(0 0 12u 0 12.01u 1.8 50u 1.8 50.01u 0)
.control
tran 10n 150u
let short_out = v(out)
let short_pin = v(pin)
let short_hold = v(hold)
let short_hold_level = 0.9
let short_start = 10e-6
let short_release = 30e-6
let ramp_start = 90e-6
let ramp_hold = 130e-6
let short_stop = 150e-6
.include ../../benches/short.meas
.endc
.end
