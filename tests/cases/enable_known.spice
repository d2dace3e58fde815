* Enable measurement, known answer
* VOUT sits at 5 mV in the first off window and 3 mV in the second, rises to
* 1.26 V at 25 us against a final 1.2 V (60 mV), and carries a 2% bump at
* 65 us, before the window that opens 50 us after EN, and a 0.3% bump at 80 us
* inside it. A 1.3 V spike at 135 us, after EN rises again, lies outside the
* overshoot window. The pulse at 200 us is followed by a 0.5% bump at 260 us.
* The IBIAS pin peaks at 0.7 V while disabled and 0.9 V after. FOLD reaches
* 0.45 V before EN and 0.4 V after it; FOLDR 0.6 V after it.
* expect dev_pct 0.3 0.001
* expect overshoot_mv 60 0.05
* expect vout_off_mv 5 0.01
* expect pulse_dev_pct 0.5 0.001
* expect ibias_pin_max_v 0.7 0.001
* expect fold_peak_mv 400 0.5
* expect foldr_peak_mv 600 0.5
vout out 0 PWL(0 0 14u 0 15u 0.005 16u 0 20u 0 25u 1.26 30u 1.2 64u 1.2 65u 1.224 66u 1.2
+ 79u 1.2 80u 1.2036 81u 1.2 100u 1.2 101u 0 124u 0 125u 0.003 126u 0 130u 0 134u 1.2 135u 1.3
+ 136u 1.2 200u 1.2 201u 0.5 210u 1.2 259u 1.2 260u 1.206 261u 1.2 280u 1.2)
vpin pin 0 PWL(0 0.5 9u 0.5 10u 0.7 11u 0.5 49u 0.5 50u 0.9 51u 0.5 280u 0.5)
vfold fold 0 PWL(0 0.3 4u 0.3 5u 0.45 6u 0.3 20u 0.3 21u 0.4 22u 0.3 280u 0.3)
vfoldr foldr 0 PWL(0 0.2 21u 0.2 22u 0.6 23u 0.2 280u 0.2)
.control
set num_threads=1
tran 10n 280u
let enable_out = v(out)
let enable_pin = v(pin)
let enable_fold = v(fold)
let enable_foldr = v(foldr)
let enable_rise = 20e-6
let enable_fall = 100e-6
let enable_again = 130e-6
let enable_pulse = 200e-6
let enable_stop = 280e-6
.include ../../benches/enable.meas
.endc
.end
