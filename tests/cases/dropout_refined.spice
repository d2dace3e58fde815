* Dropout measurement, coarse sweep refined across the crossing
* The output is 1.2 V down to VIN 1.5 V, then falls 0.1 V/V, and 2.1 V/V below
* 1.395 V, so it is 2% low (1.176 V) at VIN 1.388571 V. Between 2 mV points
* the crossing reads 212.571 mV of dropout, and between 20 mV points 215.25 mV,
* so the figure must come from the fine sweep. The gate is VIN - 1 V.
* expect dropout_mv 212.571 0.01
* expect dropout_gate_v 0.388571 1e-5
* expect coarse_above_v 1.4 1e-6
* expect coarse_below_v 1.38 1e-6
vvin vin 0 1.8
bout out 0 v = 1.2 - 0.1 * max(0, 1.5 - v(vin)) - 2 * max(0, 1.395 - v(vin))
bgate gate 0 v = v(vin) - 1
.control
set drop_count = 0
set drop_sweeps = 2
dc vvin 1.8 1.0 -0.02
let drop_in = v(vin)
let drop_out = v(out)
let drop_gate = v(gate)
.include ../../benches/dropout.meas
echo "coarse_above_v = $drop_above"
echo "coarse_below_v = $drop_below"
dc vvin $drop_above $drop_below -0.002
let drop_in = v(vin)
let drop_out = v(out)
let drop_gate = v(gate)
.include ../../benches/dropout.meas
.endc
.end
