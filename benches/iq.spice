* Kildo ground current at 100 uA
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 100u
cload vout 0 100p

.control
save i(vvin)
tran 100n 60u
let iq_supply = -i(vvin)
let iq_load = 100e-6
let iq_from = 50e-6
let iq_to = 60e-6
.include iq.meas
.endc
.end
