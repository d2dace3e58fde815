* Ground current measurement, known answer
* VIN feeds 100 uA of load and 900 kOhm (2 uA), with 1 uA more before 50 us
* that the window must leave out.
* expect iq_ua 2 0.001
vvin vin 0 1.8
iload vin 0 100u
rground vin 0 900k
iextra vin 0 PWL(0 1u 49.9u 1u 50u 0 60u 0)
.control
tran 100n 60u
let iq_supply = -i(vvin)
let iq_load = 100e-6
let iq_from = 50e-6
let iq_to = 60e-6
.include ../../benches/iq.meas
.endc
.end
