* DC short-circuit measurement, known answer
* The sweep starts at 10 mA and 1.2 V. VOUT falls from 1.2 V at 16.333 mS to
* 1.0 V at 20.333 mS, so it passes 1.08 V at 18.733 mS, where the pin carries
* 21.4 mA. It rises back to 1.1 V at 24.333 mS before falling again, which must
* not count. The short holds VOUT at 0.4 mV with 37.5 mA at the pin.
* expect limit_ma 21.4 0.01
* expect short_ma 37.5 0.01
vg g 0 8.333m
bout out 0 v = pwl(v(g), 8.333m,1.2, 16.333m,1.2, 20.333m,1.0, 24.333m,1.1, 28.333m,0.9, 60m,0.5)
bpin pin 0 v = pwl(v(g), 8.333m,10m, 16.333m,19.6m, 20.333m,22.6m, 24.333m,23m, 28.333m,25m, 60m,30m)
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
