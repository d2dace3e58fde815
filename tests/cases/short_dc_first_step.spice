* DC short-circuit measurement, knee within the first step
* VOUT is 1.0 V already at the second point of the sweep, where ngspice's meas
* misplaces the crossing, so no limit may print.
* expect-missing limit_ma
vg g 0 8.333m
bout out 0 v = pwl(v(g), 8.333m,1.2, 12.333m,1.0, 60m,0.3)
bpin pin 0 v = v(out) * v(g)
vshort_out short_out 0 0.4m
vshort_pin short_pin 0 37.5m
.control
op
set short_plot = $curplot
dc vg 8.333m 60m 4m
let limit_out = v(out)
let limit_pin = v(pin)
let short_out = {$short_plot}.v(short_out)
let short_pin = {$short_plot}.v(short_pin)
.include ../../benches/short_dc.meas
.endc
.end
