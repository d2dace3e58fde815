* Stress measurement, empty list
* No device is listed, so nothing may print.
* expect-missing stress_v
* expect-missing stress_gs_v
* expect-missing stress_gd_v
* expect-missing stress_ds_v
* expect-missing stress_us
vvin vin 0 1.8
.control
set num_threads=1
save v(vin)
tran 10n 10u
set stress_devices = ( )
.include ../../benches/stress.meas
.endc
.end
