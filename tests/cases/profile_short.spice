* Load profile measurement, run cut short
* The transient ends at 250 us, before the window's end at 300 us, so nothing may print.
* expect-missing profile_vout_least
* expect-missing profile_vout_greatest
* expect-missing profile_outside_us
vout n_out 0 PWL(0 1.2 100u 1.2 100.001u 1.1 103u 1.1 103.001u 1.2 250u 1.2)
.control
tran 1n 250u 0 100n
let profile_out = v(n_out)
let profile_settle = 20e-6
let profile_stop = 300e-6
.include ../../model/profile.meas
.endc
.end
