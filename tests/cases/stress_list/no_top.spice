* Stress list case: no kildo_ldo
.subckt other VIN VSS
XN VSS VIN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends other
