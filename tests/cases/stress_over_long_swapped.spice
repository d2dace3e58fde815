* Stress measurement, worst peak against longest time, worst listed second
* XA's drain reaches 2.3 V above its grounded source for 50 ns from 10 us;
* XB's drain sits at 2.0 V for 2 us from 20 us. On their 1 ns edges XA is over
* 1.96 V for 50.5 ns and XB for 2000.1 ns.
* expect stress_v 2.3 0.001
* expect stress_us 10.001 0.002
* expect stress_over_ns 50.5 1
* expect stress_longest_ns 2000.1 2
vda da 0 PWL(0 1 10u 1 10.001u 2.3 10.051u 2.3 10.052u 1 40u 1)
vdb db 0 PWL(0 1 20u 1 20.001u 2.0 22.001u 2.0 22.002u 1 40u 1)
.control
set num_threads=1
save v(da) v(db)
tran 10n 40u
set stress_devices = ( xb 0 0 db xa 0 0 da )
.include ../../benches/stress.meas
.endc
.end
