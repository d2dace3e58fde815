* Kildo amplifier for the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pins.spice

* pair about REF, GATE and VOUT held, VSNS quiet, extra tail current
vsupply vin 0 {vdd}
vsupply_bias vin_bias 0 {vdd}
xpins vin_bias 0 ref_unused ibias kildo_pins
vref ref 0 0.6 ac 0
vdiff fb ref 0 ac 0 PWL(0 0 1u 0 1.005u -0.15 1.5u -0.15 1.505u 0 3u 0 3.005u 0.15 3.5u 0.15 3.505u 0)
vgate gate 0 0.9 ac 0
vout out 0 1.2 ac 0
iextra tail 0 0 ac 0
iboost tail 0 PWL(0 0 1u 0 1.005u 30u 1.5u 30u 1.505u 0 3u 0 3.005u 25u 3.5u 25u 3.505u 0)
xamp vin 0 vin ref fb ibias out gate out tail kildo_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* resting point
op
let tail_v = v(tail)
let ibias_v = v(ibias)
let supply_i = -i(vsupply)
print tail_v ibias_v supply_i > amp_op.txt

* output current against the pair's input at five extra tail currents
foreach extra 0 5e-6 10e-6 20e-6 40e-6
  alter @iextra[dc] = $extra
  dc vdiff -0.3 0.3 0.01
  wrdata amp_in_$extra i(vgate) v(tail)
end

* output current against GATE, pair balanced
alter @iextra[dc] = 0
dc vgate 0.1 1.7 0.02
wrdata amp_out i(vgate)

* output current as the pair's input falls and then rises by 150 mV, each
* time with a tail step as a booster gives
alter @iextra[dc] = 0
tran 1n 4.5u 0.9u 1n
wrdata amp_step i(vgate) v(tail)

* Miller network at 10 kHz and 10 MHz, with the VSNS load
alter vout ac = 1
ac lin 1 1e4 1e4
wrdata miller_low i(vgate) i(vout)
ac lin 1 1e7 1e7
wrdata miller_high i(vgate)
alter vout ac = 0

* GATE, FB and REF pins
alter vgate ac = 1
ac lin 1 1e4 1e4
wrdata gate_pin i(vgate)
alter vgate ac = 0
alter vdiff ac = 1
ac lin 1 1e6 1e6
wrdata fb_pin i(vdiff)
alter vdiff ac = 0
alter vref ac = 1
ac lin 1 1e6 1e6
wrdata ref_pin i(vref)
alter vref ac = 0

* TAIL node at rest, driven by a current
alter @iextra[acmag] = 1
ac lin 1 1e7 1e7
wrdata tail_pin v(tail)
.endc
.end
