* Supply rejection measurement, known answer
* A 1 MOhm and 10 kOhm divider with 15.9 pF across the lower arm passes
* 1/101 at low frequency and rolls off at 1 MHz, so at 10 kHz the gain is
* -40.09 dB: 40.09 dB of rejection.
* expect psrr_db 40.09 0.02
vvin vin 0 dc 0 ac 1
rtop vin out 1meg
rbottom out 0 10k
cbottom out 0 15.9p
.control
ac dec 20 10 100meg
let supply_gain = v(out) / v(vin)
.include ../../benches/psrr.meas
.endc
.end
