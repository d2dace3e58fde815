* Kildo output over line and load
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 100u

* In HSPICE mode ngspice solves every point of a dc sweep as a new operating
* point with gmin stepping, so points are spent only where the range can lie.
* The sweep takes every other point of the 25 mV grid first, then the grid
* points beside its lowest and highest, which gives the whole grid's range
* while VOUT has one low and one high over the line.
.control
save v(vin) v(vout)
set line_first = 1.6
set line_last = 1.95
set line_step = 0.025
set line_stride = 0.05
set line_min = 1000
set line_max = -1000
set line_count = 0
set line_sweeps = 9
foreach load 100u 1m 10m
  alter @iload[dc] = $load

  * every other grid point
  dc vvin $line_first $line_last $line_stride
  let line_in = v(vin)
  let line_out = v(vout)
  .include dc.meas

  * the grid points beside the lowest and the highest, inside the line range
  foreach line_at $line_low_vin $line_high_vin
    let line_below = $line_at - $line_step
    let line_above = $line_at + $line_step
    if line_below lt $line_first - 1e-6
      let line_below = line_above
    end
    if line_above gt $line_last + 1e-6
      let line_above = line_below
    end
    dc vvin $&line_below $&line_above $line_stride
    let line_in = v(vin)
    let line_out = v(vout)
    .include dc.meas
  end
end
.endc
.end
