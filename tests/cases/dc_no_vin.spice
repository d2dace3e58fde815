* Output range measurement, VIN missing
* The sweeps never name line_in, so no extreme can be placed and no range may print.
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
foreach pass 1 2
  dc vvin 1.6 1.95 0.01
  let line_out = v(out)
  .include ../../benches/dc.meas
end
.include ../../benches/dc_range.meas
.endc
.end
