* Short-circuit measurement, run cut short
* The transient stops at 140 us, before the hold's window ends, so nothing may
* print.
* expect-missing limit_ma
* expect-missing short_ma
* expect-missing short_peak_ma
* expect-missing short_over_us
* expect-missing dev_pct
* expect-missing limited_pp_mv
* expect-missing recover_us
* expect-missing hold_release_us
vout out 0 PWL(0 1.2 10u 1.2 10.001u 0 30u 0 31u 1.2 100u 1.2 130u 0.6 140u 0.6)
vpin pin 0 PWL(0 10m 10u 10m 10.001u 100m 12u 40m 30u 40m 30.001u 10m 90u 10m 140u 40m)
vhold hold 0 PWL(0 0 12u 0 12.01u 1.8 50u 1.8 50.01u 0)
.control
tran 10n 140u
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
