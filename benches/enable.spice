* Kildo enable from shutdown
.include ../blocks/kildo_ldo.spice
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 iload=100u cload=100p

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins

* EN from a CMOS driver: low for 20 us, then high in 10 ns
ven_drive en_drive 0 PWL(0 0 20u 0 20.01u {vdd})
ren en_drive en 1k

* A resistor load, because a current source would drive the disabled output below VSS.
xdut vin 0 vout vref ibias en kildo_ldo
rload vout 0 {1.2 / iload}
cload vout 0 {cload}

* step at most 1 ns for the 500 ns from EN's edge
xclock1 0 edge_clock td=20u

* The tail current is a device current that the extracted core does not name,
* so the fold nodes that drive the two booster sinks are probed instead, by the
* names that the extraction gives them (block instance, underscore, net).
.control
save v(vout) v(ibias) v(xdut.xcore.xboost_fold) v(xdut.xcore.xboost_foldr)
tran 10n 100u
let enable_out = v(vout)
let enable_pin = v(ibias)
let enable_fold = v(xdut.xcore.xboost_fold)
let enable_foldr = v(xdut.xcore.xboost_foldr)
let enable_rise = 20e-6
let enable_stop = 100e-6
.include enable.meas
.endc
.end
