* Kildo plot: start-up from a VIN ramp
.include ../blocks/kildo_ldo.spice
.param vdd=1.8

vvin vin 0 PWL(0 0 10u {vdd})
vref_ideal ref_source 0 PWL(0 0 10u 0.6)
rref ref_source vref 100k
cref vref 0 1p
ibias_ideal vin ibias PWL(0 0 10u 200n)
rbias ibias vin 100meg
cbias ibias 0 1p

xdut vin 0 vout vref ibias vin kildo_ldo
rload vout 0 12k
cload vout 0 100p

.control
save v(vout) v(vin)
set wr_singlescale
set wr_vecnames
foreach load 100u 10m
  * the resistor that draws the load at 1.2 V
  strcmp load_light $load 100u
  if $load_light = 0
    alter rload = 12k
  else
    alter rload = 120
  end
  tran 20n 80u
  meas tran rise_final avg v(vout) from=79u to=80u
  let rise_error = abs(v(vout) - rise_final) / rise_final
  meas tran rise_time when rise_error=0.01 cross=last
  let rise_time_us = 1e6 * rise_time
  echo "startup_us_$load = $&rise_time_us"

  * time in s, VIN and VOUT in V
  wrdata startup_{$load}.dat v(vin) v(vout)
  unlet rise_final rise_time
end
.endc
.end
