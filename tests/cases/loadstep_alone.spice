* Load step measurement, regulator alone
* Only the regulator is listed and no baseline vector exists, so the
* regulator's figures print as in the known answer and no baseline figure does.
* expect undershoot_mv 150
* expect overshoot_mv 260
* expect settle_dev_pct 0.50420
* expect dip_26ns_mv 39
* expect gate_swing_mv 400
* expect fold_peak_mv 450
* expect foldr_peak_mv 520
* expect-missing base_undershoot_mv
* expect-missing base_overshoot_mv
* expect-missing base_settle_dev_pct
vout n_out 0 PWL(0 1.2 10u 1.2 10.1u 1.05 10.5u 1.25 12u 1.19 19u 1.19 20u 1.196 21u 1.19 30u 1.19 30.1u 1.45 31u 1.12 33u 1.2 39u 1.2 40u 1.197 41u 1.2 50u 1.2)
vgate n_gate 0 PWL(0 1.18 10u 1.18 10.2u 0.75 11u 0.78 30u 0.78 30.2u 1.48 32u 1.18 50u 1.18)
vref n_ref 0 PWL(0 0.6 10u 0.6 10.05u 0.59 10.2u 0.6 30u 0.6 30.05u 0.604 30.2u 0.6 50u 0.6)
vfold n_fold 0 PWL(0 0.3 10u 0.3 10.02u 0.45 10.5u 0.3 50u 0.3)
vfoldr n_foldr 0 PWL(0 0.25 30u 0.25 30.05u 0.52 30.5u 0.25 50u 0.25)
.control
tran 10n 50u
let dut_out = v(n_out)
let dut_gate = v(n_gate)
let dut_ref = v(n_ref)
let dut_fold = v(n_fold)
let dut_foldr = v(n_foldr)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
set step_sides = ( dut )
.include ../../benches/loadstep.meas
.endc
.end
