* Stress measurement, nodes inside subcircuits
* The gate is XA's internal node, 1.4 V from 8 us, and the drain is the
* internal node of XB inside XA, which falls to -0.3 V at 15 us.
* expect stress_v 1.7 0.001
* expect stress_gs_v 1.4 0.001
* expect stress_gd_v 1.7 0.001
* expect stress_ds_v 0.5 0.001
* expect stress_us 15 0.01
.subckt kink
vinner inner 0 PWL(0 0.5 14u 0.5 15u -0.3 16u 0.5 20u 0.5)
.ends
.subckt stand
vnode node 0 PWL(0 0 8u 1.4 20u 1.4)
xb kink
.ends
xa stand
.control
set num_threads=1
save v(xa.node) v(xa.xb.inner)
tran 10n 20u
set stress_devices = ( xdeep xa.node 0 xa.xb.inner )
.include ../../benches/stress.meas
.endc
.end
