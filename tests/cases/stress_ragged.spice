* Stress measurement, list not in quadruples
* The second device lacks its drain, so nothing may print.
* expect-missing stress_v
* expect-missing stress_gs_v
* expect-missing stress_gd_v
* expect-missing stress_ds_v
* expect-missing stress_us
vvin vin 0 1.8
vgate gate 0 0.6
.control
set num_threads=1
save v(vin) v(gate)
tran 10n 10u
set stress_devices = ( xgood gate 0 vin xshort gate 0 )
.include ../../benches/stress.meas
.endc
.end
