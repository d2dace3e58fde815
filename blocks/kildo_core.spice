* Kildo control core
.subckt kildo_core VIN VSS EN VREF FB IBIAS VSNS GATE VOUT TAIL
xbias VIN VSS EN IBIAS nb pb kildo_bias
xea VIN VSS EN VREF FB GATE nb TAIL kildo_ea
xboost VIN VSS EN VSNS nb pb TAIL kildo_boost

* Miller capacitor, 7.7 pF, top plate on GATE
xcc GATE miller sky130_fd_pr__cap_mim_m3_1 w=62 l=62
* 3.5 kOhm in series puts a zero near 6 MHz, which holds the margin with the tail boosted at 100 uA
xrz miller VOUT VSS sky130_fd_pr__res_high_po w=1 l=10

* REF capacitor, 1.5 pF: with the pin's own 1 pF it matches FB's divider capacitance,
* so the pair's gate charge kicks REF and FB alike when the tail moves
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* estimated wiring: GATE and TAIL runs across the core
cgate_wire GATE VSS 15f
ctail_wire TAIL VSS 10f
.ends kildo_core
