* Kildo short circuit and current limit
.include ../blocks/kildo_ldo.spice
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 cload=100p
.param regulated=8.333m limited=60m shorted=100

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
* EN tied to VIN
ren vin en 1k

xdut vin 0 vout_pin vref ibias en kildo_ldo

* measure the pin current
vpin vout_pin vout 0

* Both loads are conductances, so VOUT never goes below VSS.
* draw 10 mA at 1.2 V until 90 us, then ramp past the limit and hold
vload_g load_g 0 PWL(0 {regulated} 90u {regulated} 130u {limited})
bload vout 0 i = v(vout) * v(load_g)
cload vout 0 {cload}

* short VOUT from 10 us to 30 us, switched in and out over 1 ns
vshort_g short_g 0 PWL(0 0 10u 0 10.001u {shorted} 30u {shorted} 30.001u 0)
bshort vout 0 i = v(vout) * v(short_g)

* step at most 1 ns for the 500 ns from each edge of the short
xclock1 0 edge_clock td=10u
xclock2 0 edge_clock td=30u

* Integrate with Gear, because the trapezoidal rule rings on the hold's
* nanosecond logic edges and reads undershoots that are not there.
.options method=gear

.control
save v(vout) v(vin) i(vpin) v(xdut.xcore.xboost_holdn)
.include stress_devices.meas
tran 10n 150u
let short_out = v(vout)
let short_pin = i(vpin)
let short_hold = v(xdut.xcore.xboost_holdn)
let short_hold_level = 0.5 * mean(v(vin))
let short_start = 10e-6
let short_release = 30e-6
let ramp_start = 90e-6
let ramp_hold = 130e-6
let short_stop = 150e-6
.include short.meas
.include stress.meas
.endc
.end
