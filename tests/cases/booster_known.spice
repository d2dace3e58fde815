* Booster measurement, known answer
* The tail rests at 0.4 uA. Each step's current is 4 uA plus its number at
* 20 ns and peaks at twice that 300 ns later. Every peak is higher than the one
* before, so a window that runs into the next step picks the wrong one.
* expect tail_rest_ua 0.4
* expect tail_20ns_ua_a 5
* expect tail_peak_ua_a 10
* expect tail_20ns_ua_b 6
* expect tail_peak_ua_b 12
* expect tail_20ns_ua_c 7
* expect tail_peak_ua_c 14
vtail level 0 PWL(0 0.4
+ 5u 0.4 5.01u 4.5 5.02u 5 5.32u 10 6u 0.4
+ 15u 0.4 15.01u 5.5 15.02u 6 15.32u 12 16u 0.4
+ 25u 0.4 25.01u 6.5 25.02u 7 25.32u 14 26u 0.4
+ 40u 0.4)
.control
tran 10n 40u
let boost_tail = 1e-6 * v(level)
set boost_steps = ( a b c )
let boost_first = 5e-6
let boost_spacing = 10e-6
.include ../../benches/booster.meas
.endc
.end
