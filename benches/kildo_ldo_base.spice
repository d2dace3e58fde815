* Kildo baseline without boosting
* Same blocks as kildo_ldo, with VSNS on VSS so that the coupling capacitors see no signal.
.subckt kildo_ldo_base VIN VSS VOUT VREF IBIAS EN
xcore VIN VSS EN VREF fb IBIAS VSS gate VOUT tail kildo_core
xpass VIN gate VOUT sense kildo_pass
xprotect VIN VSS EN gate sense VOUT fb kildo_protect
xdiv VOUT fb VSS kildo_div
.ends kildo_ldo_base
