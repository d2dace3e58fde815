* Output range measurement, no sweep measured
* The range is asked for before any sweep has run, so nothing may print.
* expect-missing vout_min_v
* expect-missing vout_max_v
vvin vin 0 1.8
rout vin out 1k
rrest out 0 1k
.control
set line_min = 1000
set line_max = -1000
set line_count = 0
set line_seen = 0
.include ../../benches/dc_range.meas
.endc
.end
