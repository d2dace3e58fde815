* Kildo output over line and load
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 100u

* go straight to gmin stepping, because the plain Newton attempt that ngspice
* makes first at each point never converges on this circuit
.option noopiter

* In HSPICE mode ngspice solves every point of a dc sweep as a new operating
* point with gmin stepping, so points are spent only where the range can lie.
* Each load takes the ends and the middle of the 25 mV grid from 1.6 to 1.95 V,
* then walks the grid from the lowest of them while VOUT keeps falling and
* from the highest while it keeps rising. That finds the whole grid's range
* while VOUT has one low and one high over the line.
.control
save v(vin) v(vout)
set line_first = 1.6
set line_last = 1.95
set line_step = 0.025
set line_min = 1000
set line_max = -1000
set line_count = 0
set line_seen = 0
foreach load 100u 1m 10m
  alter @iload[dc] = $load

  * both ends and the middle
  dc vvin $line_first $line_last 0.175
  let line_in = v(vin)
  let line_out = v(vout)
  .include dc.meas

  * walk each way from the lowest while VOUT keeps falling, and from the
  * highest while it keeps rising
  set line_low_start = $line_low_vin
  set line_low_value = "$&line_low"
  set line_high_start = $line_high_vin
  set line_high_value = "$&line_high"
  foreach line_sense 1 -1
    if $line_sense = 1
      set line_start = $line_low_start
      set line_start_value = $line_low_value
    else
      set line_start = $line_high_start
      set line_start_value = $line_high_value
    end
    foreach line_way -1 1
      set line_at = $line_start
      set line_best = $line_start_value
      foreach line_try 1 2 3 4 5 6
        let line_next = $line_at + $line_way * $line_step
        if line_next lt $line_first - 1e-6 or line_next gt $line_last + 1e-6
          break
        end
        set line_next = "$&line_next"
        dc vvin $line_next $line_next $line_step
        let line_in = v(vin)
        let line_out = v(vout)
        .include dc.meas
        if $line_sense * (line_low - $line_best) ge 0
          break
        end
        set line_at = $line_next
        set line_best = "$&line_low"
      end
    end
  end
end
.include dc_range.meas
.endc
.end
