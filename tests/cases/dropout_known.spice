* Dropout measurement, known answer
* The output is 1.2 V down to VIN 1.5 V and VIN - 0.3 V below, so it is 2% low
* (1.176 V) at VIN 1.476 V: 300 mV of dropout, with the gate at 0.4 V there.
* expect dropout_mv 300 0.5
* expect dropout_gate_v 0.4 0.002
vvin vin 0 1.8
bout out 0 v = min(1.2, v(vin) - 0.3)
bgate gate 0 v = 0.4 + 2 * (v(vin) - 1.476)
.control
set drop_count = 0
set drop_sweeps = 1
dc vvin 1.8 1.0 -0.002
let drop_in = v(vin)
let drop_out = v(out)
let drop_gate = v(gate)
.include ../../benches/dropout.meas
.endc
.end
