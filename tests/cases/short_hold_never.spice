* Short-circuit measurement, hold that never engaged
* HOLDN never rises, so no release may print.
* expect-missing hold_release_us
vout out 0 PWL(0 1.2 10u 1.2 10.001u 0 30u 0 31u 1.2 34.5u 1.2 35u 1.3 35.5u 1.2
+ 44.75u 1.2 45u 1.215 45.25u 1.2 100u 1.2 130u 0.6 150u 0.6)
vpin pin 0 PWL(0 10m 10u 10m 10.001u 120m 11.5u 50m 13u 40m 30u 40m 30.001u 10m 90u 10m 130u 40m 150u 40m)
vhold hold 0 0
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
