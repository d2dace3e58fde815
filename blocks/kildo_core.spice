* Kildo control core
.subckt kildo_core VIN VSS EN VREF FB IBIAS VSNS GATE VOUT TAIL
xbias VIN VSS EN IBIAS nb pb kildo_bias
xea VIN VSS EN VREF FB GATE nb TAIL kildo_ea
xboost VIN VSS EN VSNS nb pb TAIL det kildo_boost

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

* clamp GATE at VSS while VOUT is low
* A short's 1.2 V step reaches GATE through Cc. The clamp sources current once
* GATE falls a threshold below NB. XCLAMPON feeds it only while VOUT is a
* threshold below VIN, because in dropout the amplifier holds GATE at about
* 50 mV, where the clamp would conduct.
xclampon clampfeed VOUT VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampgate clampfeed nb GATE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull GATE down while VOUT is below the short detector's threshold
* For a microsecond after EN rises the amplifier's tail is still slewing, and
* the pass device's leakage at ff_hot lifts VOUT, which carries GATE over VIN.
* about 0.4 uA, twice the NB diode's W/L, and small, so that GATE's edges barely move startfeed
xpullstart GATE nb startfeed VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstarton startfeed det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REF capacitor, 1.5 pF: with the pin's own 1 pF it matches FB's divider capacitance,
* so the pair's gate charge kicks REF and FB alike when the tail moves
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends kildo_core
