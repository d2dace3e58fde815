* Booster measurement, tail current missing
* The tail vector reads a node that does not exist, so nothing may print.
* expect-missing tail_rest_ua
* expect-missing tail_20ns_ua_a
* expect-missing tail_peak_ua_a
vtail level 0 0.4
.control
tran 10n 40u
let boost_tail = v(nowhere)
set boost_steps = ( a )
let boost_first = 5e-6
let boost_spacing = 10e-6
.include ../../benches/booster.meas
.endc
.end
