* Kildo bias distribution
.subckt kildo_bias VIN VSS EN IBIAS NB PB

* Invert EN for the NB clamp
* Use minimum length, so the EN edge drags ENB past the rails by millivolts only
XINVERTP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVERTN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink IBIAS in the NB diode, sized by the bias contract
XNBDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Connect NB to the diode while EN is high
* Leave the diode on its pin in shutdown so the pin cannot float up through the source resistance
XNBSWITCH IBIAS EN NB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamp NB to VSS while EN is low
XNBCLAMP NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed 100 nA into the PB diode
* Keep the diode's 2 um width and stretch the length to 11 um, because a 1 um wide copy runs 9% low at tt
XPBFEED PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=11 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Size the PB diode by the bias contract
XPBDIODE PB PB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamp PB to VIN while EN is low
XPBCLAMP PB EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kildo_bias
