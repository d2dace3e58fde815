* Kildo plot: load step beside the baseline
.include ../blocks/kildo_ldo.spice
.include ../benches/kildo_ldo_base.spice
.include ../benches/pins.spice
.include ../benches/edge_clock.spice
.param vdd=1.8 cload=100p light=100u heavy=10m

vvin vin 0 {vdd}

* regulator with boosting
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload vout 0 {cload}

* baseline
xpins_base vin 0 vref_base ibias_base kildo_pins
xbase vin 0 vout_base vref_base ibias_base vin kildo_ldo_base
iload_base vout_base 0 PWL(0 {light} 10u {light} 10.1u {heavy} 30u {heavy} 30.1u {light})
cload_base vout_base 0 {cload}

* step at most 1 ns for the 500 ns from each edge
xclock1 0 edge_clock td=10u
xclock2 0 edge_clock td=30u

.control
save v(vout) v(vout_base)
tran 10n 50u

* figures for a check against the sign-off table: worst fall and rise in the
* 10 us after either edge, from the level settled before it
meas tran lvl1 avg v(vout) from=9u to=10u
meas tran lvl2 avg v(vout) from=29u to=30u
meas tran low1 min v(vout) from=10u to=20u
meas tran high2 max v(vout) from=30u to=40u
meas tran blvl1 avg v(vout_base) from=9u to=10u
meas tran blvl2 avg v(vout_base) from=29u to=30u
meas tran blow1 min v(vout_base) from=10u to=20u
meas tran bhigh2 max v(vout_base) from=30u to=40u
let under = 1000 * (lvl1 - low1)
let over = 1000 * (high2 - lvl2)
let bunder = 1000 * (blvl1 - blow1)
let bover = 1000 * (bhigh2 - blvl2)
echo "plot_undershoot_mv = $&under"
echo "plot_overshoot_mv = $&over"
echo "plot_base_undershoot_mv = $&bunder"
echo "plot_base_overshoot_mv = $&bover"

* time in s, VOUT and baseline VOUT in V
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout) v(vout_base)
.endc
.end
