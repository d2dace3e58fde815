* Load step measurement, regulator output missing
* The regulator's output vector is never made, so none of its figures may print.
* expect-missing undershoot_mv
* expect-missing overshoot_mv
* expect-missing settle_dev_pct
* expect-missing dip_10ns_mv
vout_base n_out_base 0 PWL(0 1.2 10u 1.2 10.1u 1.0 12u 1.2 50u 1.2)
vflat n_flat 0 0.6
.control
tran 10n 50u
let dut_gate = v(n_flat)
let dut_ref = v(n_flat)
let dut_fold = v(n_flat)
let dut_foldr = v(n_flat)
let base_out = v(n_out_base)
let base_gate = v(n_flat)
let base_ref = v(n_flat)
let base_fold = v(n_flat)
let base_foldr = v(n_flat)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
set step_sides = ( dut base )
.include ../../benches/loadstep.meas
.endc
.end
