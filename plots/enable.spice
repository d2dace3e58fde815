* Kildo plot: enable from shutdown
.include ../blocks/kildo_ldo.spice
.include ../benches/pins.spice
.include ../benches/edge_clock.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins

ven_drive en_drive 0 PWL(0 0 20u 0 20.01u {vdd})
ren en_drive en 1k

xdut vin 0 vout vref ibias en kildo_ldo
rload vout 0 12k
cload vout 0 100p

* step at most 1 ns for the 500 ns from EN's edge
xclock1 0 edge_clock td=20u

.control
save v(vout) v(en)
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
  tran 10n 100u
  meas tran enable_final avg v(vout) from=99u to=100u
  meas tran enable_high max v(vout) from=20u to=100u
  let enable_over_mv = 1000 * (enable_high - enable_final)
  let enable_error = abs(v(vout) - enable_final) / enable_final
  meas tran enable_time when enable_error=0.01 cross=last
  let enable_time_us = 1e6 * (enable_time - 20e-6)
  echo "enable_overshoot_mv_$load = $&enable_over_mv"
  echo "enable_us_$load = $&enable_time_us"

  * time in s, EN and VOUT in V
  wrdata enable_{$load}.dat v(en) v(vout)
  unlet enable_final enable_high enable_time
end
.endc
.end
