* Output range measurement, known answer
* The output falls with load and rises with line: 1.21 + 0.02 (VIN - 1.6) - 2 ILOAD
* (ILOAD in A; i(vload) is negative).
* Its lowest is 1.19 V (10 mA, VIN 1.6 V) and its highest 1.2168 V (100 uA,
* 1.95 V); the sweeps run from the highest load down, then up again, so the
* worst of either kind comes both first and last.
* expect vout_min_v 1.19 1e-5
* expect vout_max_v 1.2168 1e-5
* expect range_min_v 1.19 1e-5
* expect range_max_v 1.2168 1e-5
vvin vin 0 1.8
bout out 0 v = 1.21 + 0.02 * (v(vin) - 1.6) + 2 * i(vload)
vload load 0 100u
rload load 0 1
.control
foreach order 1 2
  set line_min = 1000
  set line_max = -1000
  set line_count = 0
  set line_seen = 0
  if $order = 1
    set loads = ( 10m 1m 100u )
  else
    set loads = ( 100u 1m 10m )
  end
  foreach load $loads
    alter @vload[dc] = $load
    dc vvin 1.6 1.95 0.01
    let line_in = v(vin)
    let line_out = v(out)
    .include ../../benches/dc.meas
  end
  .include ../../benches/dc_range.meas
  if $order = 2
    echo "range_min_v = $line_min"
    echo "range_max_v = $line_max"
  end
end
.endc
.end
