* DC short-circuit measurement, short left open
* The short's operating point still has VOUT at 1.2 V and 10 mA at the pin,
* which would pass as a short current, so nothing may print.
* expect-missing limit_ma
* expect-missing short_ma
vg g 0 8.333m
bout out 0 v = pwl(v(g), 8.333m,1.2, 16.333m,1.2, 20.333m,1.0, 60m,0.5)
bpin pin 0 v = v(out) * v(g)
.control
op
set short_plot = $curplot
dc vg 8.333m 60m 4m
let limit_out = v(out)
let limit_pin = v(pin)
let short_out = {$short_plot}.v(out)
let short_pin = {$short_plot}.v(pin)
.include ../../benches/short_dc.meas
.endc
.end
