* Kildo with tail and feedback brought out
* Same blocks as kildo_ldo. TAIL is a pin, and FB is split into the divider's
* side (FBDIV) and the amplifier's side (FBAMP), joined by the bench.
.subckt kildo_ldo_tail VIN VSS VOUT VREF IBIAS EN TAIL FBDIV FBAMP
xcore VIN VSS EN VREF FBAMP IBIAS VOUT gate VOUT TAIL kildo_core
xpass VIN gate VOUT sense kildo_pass
xprotect VIN VSS EN gate sense VOUT FBAMP kildo_protect
xdiv VOUT FBDIV VSS kildo_div
.ends kildo_ldo_tail
