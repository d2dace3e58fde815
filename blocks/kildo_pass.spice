* Kildo pass device
.subckt kildo_pass VIN GATE VOUT SENSE

* estimated VIN strap to the sources
Rsource VIN source 0.25
* estimated drain strap to VOUT
Rdrain drain VOUT 0.25

* estimated GATE routing, returned to VIN because the block has no ground pin
Cgate GATE VIN 20f
* estimated SENSE routing out of the array
Csense SENSE VIN 10f

* 64 fingers of 10 um, drains shared inside, sources at both ends
* Size for ss_cold rather than ss_hot, because the slow device is weaker cold at this gate drive.
* 640 um at minimum length carries 10.7 mA at ss_cold, 200 mV dropout, GATE 0.15 V
Xpass drain GATE source VIN sky130_fd_pr__pfet_01v8 W=640 L=0.15 nf=64
+ ad=92.8 as=95.7 pd=658.56 ps=679.14

* sense finger inside the array, at the kit's least width, 1/1500 of the pass width
* Its source is the pass device's own, past the strap, so the strap's drop does not move the ratio.
* A wider narrow finger has a lower threshold in weak inversion: at 0.64 um it drew
* 1.1 uA beside 100 uA of load at tt, eleven times its share, against 0.28 uA here.
Xsense SENSE GATE source VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kildo_pass
