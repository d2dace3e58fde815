* Load step on the regulator
.include ../blocks/kildo_ldo.spice
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 cload=100p light=100u heavy=10m

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload vout 0 {cload}

* step at most 1 ns for the 300 ns from each edge, which holds every extreme
* of both regulators (the latest, the baseline's overshoot, within 210 ns)
xclock1 0 edge_clock td=10u span=300n
xclock2 0 edge_clock td=30u span=300n
