* Kildo supply rejection
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8 iload=10m cload=100p

vvin vin 0 dc {vdd} ac 1
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 {iload}
cload vout 0 {cload}

.control
save v(vout) v(vin)
ac dec 20 10 100meg
let supply_gain = v(vout) / v(vin)
.include psrr.meas
.endc
.end
