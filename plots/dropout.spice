* Kildo plot: dropout voltage against load current
* The sweep stops at 1.1 V, because the 2% point at 100 uA lies near 1.18 V.
.include ../blocks/kildo_ldo.spice
.include ../benches/pins.spice
.param vdd=1.8

* the sweep sets VIN, from 1.8 V at every corner as the dropout bench does
vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 10m

.control
save v(vout)
set drop_loads = ( 100u 200u 500u 1m 2m 5m 10m )
let drop_count = 0
foreach load $drop_loads
  let drop_count = drop_count + 1
end
let drop_load = vector(drop_count)
let drop_v = vector(drop_count)
let drop_vout = vector(drop_count)
let drop_index = 0
foreach load $drop_loads
  alter @iload[dc] = $load
  dc vvin 1.8 1.1 -0.005
  meas dc drop_nominal find v(vout) at=1.8
  let drop_target = 0.98 * drop_nominal
  meas dc drop_vin when v(vout)=$&drop_target fall=1
  let drop_mv = 1000 * (drop_vin - drop_target)
  echo "dropout_mv_$load = $&drop_mv"
  let drop_load[drop_index] = @iload[dc]
  let drop_v[drop_index] = drop_mv
  let drop_vout[drop_index] = drop_nominal
  let drop_index = drop_index + 1
  unlet drop_nominal drop_vin
end

* load in A (the new plot's scale, its first vector), dropout in mV and VOUT
* at VIN 1.8 V in V, one row a load
setplot new
let load = drop_load
let dropout_mv = drop_v
let vout_nominal = drop_vout
set wr_singlescale
set wr_vecnames
wrdata dropout.dat dropout_mv vout_nominal
.endc
.end
