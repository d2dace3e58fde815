* Stress measurement, worst device listed second
* XA's drain dips only to -0.2 V under its 1.3 V gate at 30 us (1.5 V gate to
* drain). XB's gate dips to -0.9 V below its 1 V source at 20 us (1.9 V gate to
* source). XC's drain dips to -0.5 V below its 1.2 V source at 40 us (1.7 V
* drain to source). Every other pair stays at 1.3 V or less.
* expect stress_v 1.9 0.001
* expect stress_gs_v 1.9 0.001
* expect stress_gd_v 1.5 0.001
* expect stress_ds_v 1.7 0.001
* expect stress_us 20 0.01
vga ga 0 1.3
vda da 0 PWL(0 0.5 29u 0.5 30u -0.2 31u 0.5 50u 0.5)
vgb gb 0 PWL(0 0.4 19u 0.4 20u -0.9 21u 0.4 50u 0.4)
vsb sb 0 1
vdb db 0 0.4
vgc gc 0 0.5
vsc sc 0 1.2
vdc dc 0 PWL(0 1.2 39u 1.2 40u -0.5 41u 1.2 50u 1.2)
.control
set num_threads=1
save v(ga) v(da) v(gb) v(sb) v(db) v(gc) v(sc) v(dc)
tran 10n 50u
set stress_devices = ( xa ga 0 da xb gb sb db xc gc sc dc )
.include ../../benches/stress.meas
.endc
.end
