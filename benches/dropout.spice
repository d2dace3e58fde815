* Kildo dropout at 10 mA
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 1.8
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 10m

* go straight to gmin stepping, because the plain Newton attempt that ngspice
* makes first at each point never converges on this circuit
.option noopiter

* In HSPICE mode ngspice solves every point of a dc sweep as a new operating
* point with gmin stepping. The 2 mV grid down from 1.8 V is therefore swept
* at every tenth point first, and whole only across the step where VOUT falls
* through the target, which gives the whole grid's crossing.
.control
save v(vin) v(vout) v(xdut.gate)
set drop_count = 0
set drop_sweeps = 2

* every tenth grid point
dc vvin 1.8 1.0 -0.02
let drop_in = v(vin)
let drop_out = v(vout)
let drop_gate = v(xdut.gate)
.include dropout.meas

* the whole grid across the crossing
dc vvin $drop_above $drop_below -0.002
let drop_in = v(vin)
let drop_out = v(vout)
let drop_gate = v(xdut.gate)
.include dropout.meas
.endc
.end
