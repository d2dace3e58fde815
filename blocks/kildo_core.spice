* Kildo control core
.subckt kildo_core VIN VSS EN VREF FB IBIAS VSNS GATE VOUT TAIL
xbias VIN VSS EN IBIAS nb pb kildo_bias
xea VIN VSS EN VREF FB GATE nb TAIL kildo_ea
xboost VIN VSS EN VSNS nb pb TAIL kildo_boost

* Miller capacitor, 7.7 pF as the nine 20.7 um units that are drawn, top plates on GATE
* The kit's MIM generator stops at 30 um a side, and nine listed units carry their perimeter.
xcc1 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc2 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc3 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc4 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc5 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc6 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc7 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc8 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xcc9 GATE miller sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
* 2.5 kOhm in series puts a zero near 8 MHz, which holds the margin with the tail boosted
* 1.41 um is a width that the kit draws
xrz miller VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=10

* REF capacitor, 1.5 pF: with the pin's own 1 pF it matches FB's divider capacitance,
* so the pair's gate charge kicks REF and FB alike when the tail moves
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends kildo_core
