* Kildo regulator
.subckt kildo_ldo VIN VSS VOUT VREF IBIAS EN
xcore VIN VSS EN VREF fb IBIAS VOUT gate VOUT tail kildo_core
xpass VIN gate VOUT sense kildo_pass
xprotect VIN VSS EN gate sense VOUT fb kildo_protect
xdiv VOUT fb VSS kildo_div
.ends kildo_ldo
