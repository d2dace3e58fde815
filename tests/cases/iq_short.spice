* Ground current measurement, run cut short
* The transient ends at 40 us, before the 50 to 60 us window, so nothing may print.
* expect-missing iq_ua
vvin vin 0 1.8
rground vin 0 900k
.control
tran 100n 40u
let iq_supply = -i(vvin)
let iq_load = 100e-6
let iq_from = 50e-6
let iq_to = 60e-6
.include ../../benches/iq.meas
.endc
.end
