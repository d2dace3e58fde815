* Kildo control core
.subckt kildo_core VIN VSS EN VREF FB IBIAS VSNS GATE VOUT TAIL
xbias VIN VSS EN IBIAS nb pb kildo_bias
xea VIN VSS EN VREF FB GATE nb TAIL kildo_ea
xboost VIN VSS EN VSNS nb pb TAIL kildo_boost

* Miller capacitor, 4 pF: top plate on GATE keeps the bottom plate's substrate capacitance on VOUT
xcc GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* estimated wiring: GATE and TAIL runs across the core
cgate_wire GATE VSS 15f
ctail_wire TAIL VSS 10f
.ends kildo_core
