* Kildo error amplifier
.subckt kildo_ea VIN VSS EN REF FB GATE NB TAIL

* Mirror NB at 4 um for the 0.4 uA tail
XTAIL TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Use 80 um2 each to keep TAIL above 0.1 V at ss_cold with 20 uA of boost
XINREF DREF REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
* Match the REF device
XINFB DFB FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Take 10 uA at 1.2 V source-gate and keep the mirror pole near 40 MHz with boost
XLOADREF DREF DREF VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Match the REF load
XLOADFB DFB DFB VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Copy the REF load at twice its width
XMIRRORREF NDIODE DREF VIN VIN sky130_fd_pr__pfet_01v8 W=32 L=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Copy the FB load at twice its width
XPULLUP GATE DFB VIN VIN sky130_fd_pr__pfet_01v8 W=32 L=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Use 4 um length for output resistance while the pole stays near 90 MHz with boost
XNDIODE NDIODE NDIODE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Match the NMOS diode
XPULLDOWN GATE NDIODE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pull GATE to VIN while EN is low, 0.5 um length to cut leakage when open
XDISABLE GATE EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kildo_ea
