* Kildo line step
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8 iload=100u cload=100p

* VIN steps 1.6 to 1.95 V at 10 us and back at 30 us, 100 ns edges
vvin vin 0 PWL(0 1.6 10u 1.6 10.1u 1.95 30u 1.95 30.1u 1.6)
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 {iload}
cload vout 0 {cload}

* Breakpoints every 1 ns for the 500 ns from each edge hold the solver to a
* 1 ns step where the dip and the overshoot form; the rest steps at 10 ns.
vclock1 clock1 0 PULSE(0 1m 10u 1n 1n 1n 4n 125)
rclock1 clock1 0 1meg
vclock2 clock2 0 PULSE(0 1m 30u 1n 1n 1n 4n 125)
rclock2 clock2 0 1meg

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
