* Kildo current limit and output discharge
.subckt kildo_protect VIN VSS EN GATE SENSE VOUT

* Sense the pass current
* 70 kOhm at tt puts the trip, near 1 V on SENSE, at about 14 uA of sense current.
* A shorter resistor would let a 3 sigma sense finger exceed 50 mA in a short at
* ff_cold, and a longer one would take the limit at ss_hot towards 15 mA.
XRSENSE SENSE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=148

* Trip on the sense voltage
* Long and narrow, so that the trip current of about 4.5 uA sits near the device's
* zero-temperature-coefficient point: the trip voltage then moves 4% from 0 to 70 C,
* against about 10% for a trip device in weak inversion
XTRIP mirror SENSE degeneration VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 7 kOhm holds the pull-up's slope, d I(GATE) / d V(GATE), to 390 uS at ff_cold,
* below the 400 uS of 1/Rz, above which the limit loop would ring
XRTRIP degeneration VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14

* Pull GATE up past the trip
* The 200 kOhm shunt takes the trip device's current until it reaches about
* 4.5 uA, so the mirror stays off below the trip and nothing leaks into GATE at
* 10 mA, although the trip device already conducts there
XRSHUNT VIN mirror VSS sky130_fd_pr__res_high_po w=0.35 l=200
* carries up to 13 uA at full overdrive
XDIODE mirror mirror VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight times the diode: 100 uA into GATE at full overdrive at ff_cold, 55 uA at tt
XLIMIT GATE mirror VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Invert EN for the discharge
* minimum length, so the EN edge barely kicks enb past the rails
XINVERTP enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVERTN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Discharge VOUT while EN is low
* 4 um holds VOUT to 8 mV against the pass device's leakage at ff_hot;
* 0.5 um long, so it leaks 8 pA with EN high there
XDISCHARGE VOUT enb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold GATE at VIN while the amplifier's bias starts
* For about 2 us after EN rises nothing pulls GATE down, and the pass device's
* leakage at ff_hot lifts VOUT, which carries GATE above VIN through Cc. XGATEHOLD
* keeps GATE on VIN until SLOW has charged through 2.4 MOhm into 1.2 pF.
XSLOWP slowfeed enb VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSLOW slowfeed slow VSS sky130_fd_pr__res_high_po w=0.35 l=2400
XSLOWN slow enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLOWCAP VIN slow VIN VIN sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XGATEHOLD GATE slow VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wiring
Cmirror mirror VSS 10f
Cdegeneration degeneration VSS 5f
Cgate GATE VSS 10f
Csense SENSE VSS 5f
Cenb enb VSS 5f
Cslow slow VSS 5f

.ends kildo_protect
