* Kildo dropout at 10 mA
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 1.8
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 10m

.control
save v(vout) v(xdut.gate)
dc vvin 1.8 1.0 -0.002
let drop_out = v(vout)
let drop_gate = v(xdut.gate)
.include dropout.meas
.endc
.end
