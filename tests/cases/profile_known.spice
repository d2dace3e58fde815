* Load profile measurement, known answer
* VOUT falls to 1.1 V for 3 us and rises to 1.3 V for 2 us, each with 1 ns
* edges, so it spends 5 us outside 1.164 to 1.236 V; a dip before the window
* must not count.
* expect profile_vout_least 1.1
* expect profile_vout_greatest 1.3
* expect profile_outside_us 5.0 0.02
vout n_out 0 PWL(0 1.2 5u 1.2 5.001u 1.0 6u 1.0 6.001u 1.2 100u 1.2 100.001u 1.1 103u 1.1 103.001u 1.2 200u 1.2 200.001u 1.3 202u 1.3 202.001u 1.2 300u 1.2)
.control
tran 1n 300u 0 100n
let profile_out = v(n_out)
let profile_settle = 20e-6
let profile_stop = 300e-6
.include ../../model/profile.meas
.endc
.end
