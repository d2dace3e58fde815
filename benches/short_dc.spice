* Kildo short circuit and current limit at DC
.include ../blocks/kildo_ldo.spice
.include pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
* EN tied to VIN
ren vin en 1k

xdut vin 0 vout_pin vref ibias en kildo_ldo

* measure the pin current
vpin vout_pin vout 0

* load as a conductance, so VOUT never goes below VSS
vload_g load_g 0 8.333m
bload vout 0 i = v(vout) * v(load_g)

* go straight to gmin stepping, because the plain Newton attempt that ngspice
* makes first at each point never converges on this circuit
.option noopiter

.control
save v(vout) i(vpin)

* hold VOUT at 0 V through 10 mOhm
* The operating point has the booster held, as the short bench has from a few
* microseconds into its short, so the two agree.
alter vload_g dc = 100
op
set short_plot = $curplot

* sweep the load from 10 mA at 1.2 V past the limit
* Step 4 mS, because every point of this sweep needs gmin stepping, about 0.3 s
* each. The coarse step reads the knee up to 0.6% low, and the knee lies 3 to 6%
* below the short bench's, whose ramp works the dip booster while VOUT falls.
dc vload_g 8.333m 60m 4m
let limit_out = v(vout)
let limit_pin = i(vpin)
let short_out = {$short_plot}.v(vout)
let short_pin = {$short_plot}.i(vpin)
.include short_dc.meas
.endc
.end
