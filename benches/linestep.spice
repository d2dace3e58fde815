* Kildo line step
.include ../blocks/kildo_ldo.spice
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 iload=100u cload=100p

* VIN steps 1.6 to 1.95 V at 10 us and back at 30 us, 100 ns edges
vvin vin 0 PWL(0 1.6 10u 1.6 10.1u 1.95 30u 1.95 30.1u 1.6)
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 {iload}
cload vout 0 {cload}

* step at most 1 ns for the 500 ns from each edge
xclock1 0 edge_clock td=10u
xclock2 0 edge_clock td=30u

.control
save v(vout)
tran 10n 50u
let edge_signal = v(vout)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
.include linestep.meas
.endc
.end
