* Kildo output over line and load
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 100u

.control
save v(vout)
set line_min = 1000
set line_max = -1000
set line_count = 0
set line_sweeps = 3
foreach load 100u 1m 10m
  alter @iload[dc] = $load
  * step 25 mV, because VOUT is smooth in VIN and its extremes lie at the ends
  dc vvin 1.6 1.95 0.025
  let line_out = v(vout)
  .include dc.meas
end
.endc
.end
