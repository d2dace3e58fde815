* Output range measurement, one sweep lost
* The second of three sweeps reads a node that does not exist, so no range may print.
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
foreach node out nowhere out
  dc vvin 1.6 1.95 0.01
  let line_in = v(vin)
  let line_out = v($node)
  .include ../../benches/dc.meas
end
.include ../../benches/dc_range.meas
.endc
.end
