* Stress measurement, node missing
* The second device names a node that the deck does not have, so nothing may
* print, not even the first device's figures.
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
set stress_devices = ( xgood gate 0 vin xbad gate nowhere vin )
.include ../../benches/stress.meas
.endc
.end
