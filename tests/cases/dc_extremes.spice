* Output range measurement, where the extremes lie
* The first output is lowest at VIN 1.725 V and highest at 1.95 V, the second
* highest at 1.825 V and lowest at 1.6 V. Each is swept up and then down, so
* each extreme comes first in one sweep and last in the other. The third output
* is flat, where the higher VIN of a tie is kept.
* expect low_up_1 1.725 1e-6
* expect high_up_1 1.95 1e-6
* expect low_down_1 1.725 1e-6
* expect high_down_1 1.95 1e-6
* expect low_up_2 1.6 1e-6
* expect high_up_2 1.825 1e-6
* expect low_down_2 1.6 1e-6
* expect high_down_2 1.825 1e-6
* expect low_up_3 1.95 1e-6
* expect high_up_3 1.95 1e-6
* expect vout_min_v 1.17975 1e-6
* expect vout_max_v 1.22025 1e-6
vvin vin 0 1.8
bvalley out1 0 v = 1.2 + 0.4 * (v(vin) - 1.725) * (v(vin) - 1.725)
bpeak out2 0 v = 1.2 - 0.4 * (v(vin) - 1.825) * (v(vin) - 1.825)
bflat out3 0 v = 1.2
.control
set line_min = 1000
set line_max = -1000
set line_count = 0
set line_seen = 0
foreach node 1 2 3
  dc vvin 1.6 1.95 0.025
  let line_in = v(vin)
  let line_out = v(out$node)
  .include ../../benches/dc.meas
  echo "low_up_$node = $line_low_vin"
  echo "high_up_$node = $line_high_vin"
  dc vvin 1.95 1.6 -0.025
  let line_in = v(vin)
  let line_out = v(out$node)
  .include ../../benches/dc.meas
  echo "low_down_$node = $line_low_vin"
  echo "high_down_$node = $line_high_vin"
end
.include ../../benches/dc_range.meas
.endc
.end
