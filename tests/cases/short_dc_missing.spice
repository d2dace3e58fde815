* DC short-circuit measurement, sweep lost
* The sweep reads a node that does not exist, so nothing may print.
* expect-missing limit_ma
* expect-missing short_ma
vg g 0 8.333m
bout out 0 v = pwl(v(g), 8.333m,1.2, 16.333m,1.2, 20.333m,1.0, 60m,0.5)
vshort_out short_out 0 0.4m
vshort_pin short_pin 0 37.5m
.control
op
set short_plot = $curplot
dc vg 8.333m 60m 4m
let limit_out = v(out)
let limit_pin = v(nowhere)
let short_out = {$short_plot}.v(short_out)
let short_pin = {$short_plot}.v(short_pin)
.include ../../benches/short_dc.meas
.endc
.end
