* Kildo enable, disable and a short EN-low pulse
.include ../blocks/kildo_ldo.spice
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 iload=100u cload=100p

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins

* EN from a CMOS driver: high at 20 us, low at 100 us, high at 130 us, low for 1 us at 200 us
ven_drive en_drive 0 PWL(0 0 20u 0 20.01u {vdd} 100u {vdd} 100.01u 0 130u 0 130.01u {vdd}
+ 200u {vdd} 200.01u 0 201u 0 201.01u {vdd})
ren en_drive en 1k

* A resistor load, because a current source would drive the disabled output below VSS.
xdut vin 0 vout vref ibias en kildo_ldo
rload vout 0 {1.2 / max(iload, 1p)}
cload vout 0 {cload}

* step at most 1 ns for the 500 ns from each EN edge
xclock1 0 edge_clock td=20u
xclock2 0 edge_clock td=100u
xclock3 0 edge_clock td=130u
xclock4 0 edge_clock td=200u
xclock5 0 edge_clock td=201u

* Integrate with Gear, because the trapezoidal rule rings on the hold's
* nanosecond logic edges and reads undershoots that are not there.
.options method=gear

* The tail current is a device current that the extracted core does not name,
* so the fold nodes that drive the two booster sinks are probed instead, by the
* names that the extraction gives them (block instance, underscore, net).
.control
save v(vout) v(ibias) v(xdut.xcore.xboost_fold) v(xdut.xcore.xboost_foldr)
.include stress_devices.meas
tran 10n 280u
let enable_out = v(vout)
let enable_pin = v(ibias)
let enable_fold = v(xdut.xcore.xboost_fold)
let enable_foldr = v(xdut.xcore.xboost_foldr)
let enable_rise = 20e-6
let enable_fall = 100e-6
let enable_again = 130e-6
let enable_pulse = 200e-6
let enable_stop = 280e-6
.include enable.meas
.include stress.meas
.endc
.end
