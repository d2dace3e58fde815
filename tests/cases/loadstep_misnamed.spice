* Load step measurement, a misspelt regulator
* The list names bse beside dut, so not even the regulator's figures may print.
* expect-missing undershoot_mv
* expect-missing overshoot_mv
* expect-missing base_undershoot_mv
vout n_out 0 PWL(0 1.2 10u 1.2 10.1u 1.0 12u 1.2 50u 1.2)
.control
tran 10n 50u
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
set step_sides = ( dut bse )
.include ../../benches/loadstep.meas
.endc
.end
