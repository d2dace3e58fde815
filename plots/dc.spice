* Kildo plot: VOUT against VIN at three loads
.include ../blocks/kildo_ldo.spice
.include ../benches/pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 100u

.control
save v(vout)
set wr_singlescale
set wr_vecnames
foreach load 100u 1m 10m
  alter @iload[dc] = $load
  dc vvin 2.0 1.3 -0.005
  let vout_in = v(vout)
  meas dc line_low min vout_in from=1.6 to=1.95
  meas dc line_high max vout_in from=1.6 to=1.95
  echo "vout_min_v_$load = $&line_low"
  echo "vout_max_v_$load = $&line_high"

  * VIN and VOUT in V
  wrdata dc_{$load}.dat vout_in
  unlet line_low line_high
end
.endc
.end
