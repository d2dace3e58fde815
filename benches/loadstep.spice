* Kildo load step beside the baseline
.include ../blocks/kildo_ldo.spice
.include kildo_ldo_base.spice
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 cload=100p light=100u heavy=10m

vvin vin 0 {vdd}

* regulator with boosting
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload vout 0 {cload}

* baseline
xpins_base vin 0 vref_base ibias_base kildo_pins
xbase vin 0 vout_base vref_base ibias_base vin kildo_ldo_base
iload_base vout_base 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload_base vout_base 0 {cload}

* step at most 1 ns for the 500 ns from each edge
xclock1 0 edge_clock td=10u
xclock2 0 edge_clock td=30u

* The tail current is a device current that the extracted core does not name,
* so the fold nodes that drive the two booster sinks are probed instead, by the
* names that the extraction gives them (block instance, underscore, net).
.control
save v(vout) v(vout_base) v(vref) v(vref_base) v(xdut.gate) v(xbase.gate)
save v(xdut.xcore.xboost_fold) v(xdut.xcore.xboost_foldr) v(xbase.xcore.xboost_fold) v(xbase.xcore.xboost_foldr)
tran 10n 50u

* name the probes for the measurement
let dut_out = v(vout)
let dut_gate = v(xdut.gate)
let dut_ref = v(vref)
let dut_fold = v(xdut.xcore.xboost_fold)
let dut_foldr = v(xdut.xcore.xboost_foldr)
let base_out = v(vout_base)
let base_gate = v(xbase.gate)
let base_ref = v(vref_base)
let base_fold = v(xbase.xcore.xboost_fold)
let base_foldr = v(xbase.xcore.xboost_foldr)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
.include loadstep.meas
.endc
.end
