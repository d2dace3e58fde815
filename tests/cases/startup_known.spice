* Start-up measurement, known answer
* The output rises to 1.25 V at 20 us, rings to 1.17 V at 30 us and sits at
* 1.2 V from 40 us, with 6 mV above it at 55 us: 0.5% after 50 us. It last
* leaves the 1% band (1.188 V) at 36 us on the ramp back up, and swings 80 mV
* from 20 us on.
* expect dev_pct 0.5 0.001
* expect startup_us 36 0.05
* expect startup_pp_mv 80 0.1
vout out 0 PWL(0 0 20u 1.25 30u 1.17 40u 1.2 54u 1.2 55u 1.206 56u 1.2 80u 1.2)
.control
tran 20n 80u
let rise_out = v(out)
.include ../../benches/startup.meas
.endc
.end
