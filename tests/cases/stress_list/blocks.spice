* Stress list case: a regulator of two cells
.subckt kildo_ldo VIN VSS VOUT VREF IBIAS EN
xcore VIN VSS EN VREF fb IBIAS VOUT gate VOUT tail drawn_core
xpass VIN gate VOUT plain_pass
.ends kildo_ldo

.subckt drawn_core VIN VSS EN VREF FB IBIAS VSNS GATE VOUT TAIL
xamp VIN VSS FB GATE inner_amp
* bias device of the core itself
XBIAS nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xc1 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends drawn_core

.subckt inner_amp VIN VSS IN OUT
XLOAD drain OUT VIN VIN sky130_fd_pr__pfet_01v8 W=1
+ L=1
xstage VSS IN drain deeper
.ends inner_amp

.subckt deeper VSS IN NODE
XIN NODE IN mid VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
xr mid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends deeper

.subckt plain_pass VIN GATE VOUT
Rs VIN source 0.25
XP VOUT GATE source VIN sky130_fd_pr__pfet_01v8 W=10 L=0.15
.ends plain_pass
