* Short-circuit measurement, worst cases the other way round
* The pin peaks at 90 mA when the short starts and falls below 50 mA at 11 us;
* the later window holds a 55 mA bump at 17 us and a larger 70 mA one at 25 us,
* so 2.83 us above 50 mA in all. VOUT falls through 1.08 V at 31 us, before
* the ramp, which must not count; the ramp crosses it at 102.2 us with 17.32 mA
* at the pin. In the recovery window the dip (1.1904 V, 0.8%) outweighs the
* bump (1.2036 V, 0.3%), and the hold swings 6 mV. The booster's hold lets go
* 5.005 us after the release.
* expect limit_ma 17.32 0.05
* expect short_ma 70 0.05
* expect short_peak_ma 90 0.05
* expect short_over_us 2.832 0.02
* expect dev_pct 0.8 0.001
* expect limited_pp_mv 6 0.01
* expect hold_release_us 5.005 0.005
vout out 0 PWL(0 1.2 10u 1.2 10.001u 0 30u 0 30.5u 1.25 31u 1.05 32u 1.2
+ 81u 1.2 82u 1.2036 83u 1.2 84u 1.2 85u 1.1904 86u 1.2 95u 1.2 125u 0.7
+ 137u 0.7 138u 0.703 139u 0.7 142u 0.7 143u 0.697 144u 0.7 150u 0.7)
vpin pin 0 PWL(0 10m 10u 10m 10.001u 90m 11u 50m 12u 45m 16.5u 45m 17u 55m 17.5u 45m
+ 24u 40m 25u 70m 26u 40m 30u 40m 30.001u 10m 90u 10m 130u 34m 150u 34m)
vhold hold 0 PWL(0 0 12u 0 12.01u 1.8 35u 1.8 35.01u 0)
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
