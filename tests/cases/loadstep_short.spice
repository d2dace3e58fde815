* Load step measurement, run cut short
* The transient stops at 45 us, before the last settling window ends, so no
* figure that needs the final value may print.
* expect-missing undershoot_mv
* expect-missing settle_dev_pct
* expect-missing base_settle_dev_pct
vout n_out 0 PWL(0 1.2 10u 1.2 10.1u 1.0 12u 1.2 50u 1.2)
.control
tran 10n 45u
let dut_out = v(n_out)
let dut_gate = v(n_out)
let dut_ref = v(n_out)
let dut_fold = v(n_out)
let dut_foldr = v(n_out)
let base_out = v(n_out)
let base_gate = v(n_out)
let base_ref = v(n_out)
let base_fold = v(n_out)
let base_foldr = v(n_out)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
set step_sides = ( dut base )
.include ../../benches/loadstep.meas
.endc
.end
