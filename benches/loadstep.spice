* Kildo load step beside the baseline
.include loadstep_regulator.spice
.include kildo_ldo_base.spice

* baseline on the same VIN, with pins and load of its own
xpins_base vin 0 vref_base ibias_base kildo_pins
xbase vin 0 vout_base vref_base ibias_base vin kildo_ldo_base
iload_base vout_base 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload_base vout_base 0 {cload}

.control
save v(vout_base) v(vref_base) v(xbase.gate) v(xbase.xcore.xboost_fold) v(xbase.xcore.xboost_foldr)
.include loadstep_run.spice
let base_out = v(vout_base)
let base_gate = v(xbase.gate)
let base_ref = v(vref_base)
let base_fold = v(xbase.xcore.xboost_fold)
let base_foldr = v(xbase.xcore.xboost_foldr)
set step_sides = ( dut base )
.include loadstep.meas
.endc
.end
