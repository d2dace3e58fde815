* Short-circuit measurement, known answer
* 10 mA flows until the short at 10 us, where the pin current jumps to 120 mA,
* falls to 50 mA at 11.5 us and to 40 mA at 13 us, then peaks at 60 mA at 20 us
* (above 50 mA from 19.75 to 20.25 us), so 2 us above 50 mA in all. After the
* release at 30 us VOUT rings to 1.25 V before the window that opens at 80 us,
* and inside it rises to 1.212 V (1%) and dips to 1.194 V (0.5%) against a
* final 1.2 V. The ramp from 90 us takes VOUT down through 1.08 V at 106 us,
* where the pin carries 22 mA, and the hold swings 4 mV after 135 us (a 10 mV
* dip at 132 us comes earlier). The booster's hold engages at 12 us and lets
* go 20.005 us after the release.
* expect limit_ma 22 0.05
* expect short_ma 60 0.05
* expect short_peak_ma 120 0.05
* expect short_over_us 2 0.02
* expect dev_pct 1 0.001
* expect limited_pp_mv 4 0.01
* expect hold_release_us 20.005 0.005
vout out 0 PWL(0 1.2 10u 1.2 10.001u 0 30u 0 30.5u 1.25 31u 1.2
+ 81u 1.2 82u 1.212 83u 1.2 84u 1.2 85u 1.194 86u 1.2 100u 1.2 130u 0.6
+ 131u 0.6 132u 0.59 133u 0.6 140u 0.6 141u 0.602 142u 0.6 145u 0.6 146u 0.598 147u 0.6 150u 0.6)
vpin pin 0 PWL(0 10m 10u 10m 10.001u 120m 11.5u 50m 13u 40m 19.5u 40m 20u 60m 20.5u 40m
+ 30u 40m 30.001u 10m 90u 10m 130u 40m 150u 40m)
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
