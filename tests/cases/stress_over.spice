* Stress measurement, device just over its rating
* An NMOS with its gate at 0.9 V sees a 1.97 V drain spike at 12 us.
* expect stress_v 1.97 0.001
* expect stress_gs_v 0.9 0.001
* expect stress_gd_v 1.07 0.001
* expect stress_ds_v 1.97 0.001
* expect stress_us 12 0.01
vgate gate 0 0.9
vdrain drain 0 PWL(0 1.2 11u 1.2 12u 1.97 13u 1.2 20u 1.2)
.control
set num_threads=1
save v(gate) v(drain)
tran 10n 20u
set stress_devices = ( xsink gate 0 drain )
.include ../../benches/stress.meas
.endc
.end
