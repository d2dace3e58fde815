* Kildo start-up from a VIN ramp
.include ../blocks/kildo_ldo.spice
.param vdd=1.8 iload=100u cload=100p

* VIN, VREF and IBIAS rise together over 10 us
vvin vin 0 PWL(0 0 10u {vdd})
vref_ideal ref_source 0 PWL(0 0 10u 0.6)
rref ref_source vref 100k
cref vref 0 1p
ibias_ideal vin ibias PWL(0 0 10u 200n)
rbias ibias vin 100meg
cbias ibias 0 1p

* EN tied to VIN
ren vin en 1k

xdut vin 0 vout vref ibias en kildo_ldo
rload vout 0 {1.2 / iload}
cload vout 0 {cload}

* Integrate with Gear, because the trapezoidal rule rings on the hold's
* nanosecond logic edges and reads undershoots that are not there.
.options method=gear

.control
save v(vout)
.include stress_devices.meas
tran 20n 80u
let rise_out = v(vout)
.include startup.meas
.include stress.meas
.endc
.end
