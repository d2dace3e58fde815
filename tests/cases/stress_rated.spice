* Stress measurement, device at its rating
* A PMOS held off with its gate and source at VIN and its drain at ground sees
* 1.95 V gate to drain and drain to source once VIN finishes its ramp at 5 us.
* expect stress_v 1.95 0.001
* expect stress_gs_v 0 0.001
* expect stress_gd_v 1.95 0.001
* expect stress_ds_v 1.95 0.001
* expect stress_us 5 0.01
* expect stress_over_ns 0 0.001
* expect stress_longest_ns 0 0.001
vvin vin 0 PWL(0 0 5u 1.95 20u 1.95)
.control
set num_threads=1
save v(vin)
tran 10n 20u
set stress_devices = ( xoff vin vin 0 )
.include ../../benches/stress.meas
.endc
.end
