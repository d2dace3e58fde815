* Short-circuit measurement, recovery and the hold's release
* VOUT comes back from the short on a 1 us ramp and passes 1.188 V (1%) at
* 30.99 us, then a larger bump to 1.3 V at 35 us leaves the band from 34.56
* to 35.44 us and a smaller one to 1.215 V at 45 us from 44.95 to 45.05 us, so
* VOUT is back for good 15.05 us after the release. HOLDN rises at 12 us,
* falls through 0.9 V at 36.005 us, rises again at 40 us and falls for good
* through 0.9 V at 46.705 us, 16.705 us after the release.
* expect recover_us 15.05 0.01
* expect hold_release_us 16.705 0.005
* expect limit_ma 22 0.05
* expect dev_pct 0 0.001
vout out 0 PWL(0 1.2 10u 1.2 10.001u 0 30u 0 31u 1.2 34.5u 1.2 35u 1.3 35.5u 1.2
+ 44.75u 1.2 45u 1.215 45.25u 1.2 100u 1.2 130u 0.6 150u 0.6)
vpin pin 0 PWL(0 10m 10u 10m 10.001u 120m 11.5u 50m 13u 40m 30u 40m 30.001u 10m 90u 10m 130u 40m 150u 40m)
vhold hold 0 PWL(0 0 12u 0 12.01u 1.8 36u 1.8 36.01u 0 40u 0 40.01u 1.8 46.7u 1.8 46.71u 0 150u 0)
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
