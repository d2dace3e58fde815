* Stress list case: a MOS device written with three terminals
.subckt kildo_ldo VIN VSS VOUT VREF IBIAS EN
XP VOUT EN VIN sky130_fd_pr__pfet_01v8 W=10 L=0.15
.ends kildo_ldo
