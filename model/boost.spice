* Kildo booster for the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pins.spice
.param tail_v=@TAIL_V@

* pair held off, TAIL held, VSNS stepped
vsupply vin 0 {vdd}
xpins vin 0 ref_unused ibias kildo_pins
vpair_off pair_off 0 0
vtail tail 0 {tail_v}
vout out 0 1.2
vsns sense 0 PWL(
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
xboost vin 0 vin pair_off pair_off ibias sense gate out tail kildo_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save i(vtail)
tran 10n 101u 0 1n
let tail_i = -i(vtail)
wrdata @TAIL_FILE@ tail_i
.endc
.end
