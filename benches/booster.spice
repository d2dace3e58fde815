* Kildo booster steps on the core
.include pins.spice
.include edge_clock.spice
.param vdd=1.8 tail_v=0.226

vvin vin 0 {vdd}
xpins vin 0 vref_unused ibias kildo_pins

* pair held off, so TAIL's source carries the tail and booster currents alone;
* 0.226 V is the amplifier's resting tail voltage at ss_cold
vpair pair_off 0 0
vtail tail 0 {tail_v}
voutput vout 0 1.2

* VSNS steps of +/-30 to 250 mV, 20 ns edges, every 10 us from 5 us
vsns vsns 0 PWL(
+ 0 1.2 5u 1.2 5.02u 1.230 9u 1.230
+ 11u 1.2 15u 1.2 15.02u 1.170 19u 1.170
+ 21u 1.2 25u 1.2 25.02u 1.300 29u 1.300
+ 31u 1.2 35u 1.2 35.02u 1.100 39u 1.100
+ 41u 1.2 45u 1.2 45.02u 1.350 49u 1.350
+ 51u 1.2 55u 1.2 55.02u 1.050 59u 1.050
+ 61u 1.2 65u 1.2 65.02u 1.400 69u 1.400
+ 71u 1.2 75u 1.2 75.02u 1.000 79u 1.000
+ 81u 1.2 85u 1.2 85.02u 1.450 89u 1.450
+ 91u 1.2 95u 1.2 95.02u 0.950 99u 0.950
+ 101u 1.2
+ )
xcore vin 0 vin pair_off pair_off ibias vsns gate vout tail kildo_core

* step at most 1 ns for the 500 ns from the start of each step, where every
* peak forms (within 220 ns over the corners)
xclock1 0 edge_clock td=5u
xclock2 0 edge_clock td=15u
xclock3 0 edge_clock td=25u
xclock4 0 edge_clock td=35u
xclock5 0 edge_clock td=45u
xclock6 0 edge_clock td=55u
xclock7 0 edge_clock td=65u
xclock8 0 edge_clock td=75u
xclock9 0 edge_clock td=85u
xclock10 0 edge_clock td=95u

.control
save i(vtail)
tran 10n 105u
let boost_tail = -i(vtail)
set boost_steps = ( up30 dn30 up100 dn100 up150 dn150 up200 dn200 up250 dn250 )
let boost_first = 5e-6
let boost_spacing = 10e-6
.include booster.meas
.endc
.end
