* Kildo load step on the model
.include @ROOT@/benches/pins.spice
.include @ROOT@/benches/edge_clock.spice
.include @CARD@
.param vdd=@VDD@ cload=100p light=100u heavy=10m
.temp @TEMP@

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
ndut vin 0 vout vref ibias vin kildo_ldo_fitted
iload vout 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload vout 0 {cload}

* step at most 1 ns for the 500 ns from each edge
xclock1 0 edge_clock td=10u
xclock2 0 edge_clock td=30u

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10n 50u
let edge_signal = v(vout)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
.include @ROOT@/benches/edges.meas
.include @ROOT@/model/step.meas

* write VOUT on a 10 ns grid for the comparison
linearize v(vout)
wrdata step_vout v(vout)
.endc
.end
