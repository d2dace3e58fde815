* Supply rejection measurement, sweep that misses 10 kHz
* The sweep stops at 5 kHz, so no rejection may print.
* expect-missing psrr_db
vvin vin 0 dc 0 ac 1
rtop vin out 1meg
rbottom out 0 10k
.control
ac dec 20 10 5k
let supply_gain = v(out) / v(vin)
.include ../../benches/psrr.meas
.endc
.end
