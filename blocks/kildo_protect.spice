* Kildo current limit and output discharge
.subckt kildo_protect VIN VSS EN GATE SENSE VOUT FB

* Sense the pass current
* The cascode holds the finger's drain about a threshold above FB, close to the
* pass device's drain on VOUT, so the sensed share stays put as the pass device
* enters triode near dropout. In a short FB is at 0 V and the cascode is fully
* on. The lvt device at 0.5 um sits within 0.2 V of VOUT at 10 mA over the
* corners; a narrower one drops too much in a short at ss and starves the finger.
XCASCODE sensed FB SENSE VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 47 kOhm at tt trips at about 20 uA of sense current while VOUT is up
XRSENSE sensed fold VSS sky130_fd_pr__res_high_po w=0.69 l=100

* Fold the limit back while VOUT is low
* XFOLD shorts the lower 38 kOhm while VOUT is up and opens in a short. The held
* short current then sits at or below the knee, which leaves room to place the
* knee further above 10 mA than a single resistor can under the 50 mA short row.
XRFOLD fold VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80
XFOLD fold VOUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trip on the sense voltage
* Long and narrow, so that the trip current of about 4.5 uA sits near the device's
* zero-temperature-coefficient point: the trip voltage then moves 4% from 0 to 70 C,
* against about 10% for a trip device in weak inversion
XTRIP mirror sensed degeneration VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 7 kOhm limits the pull-up's slope, d I(GATE) / d V(GATE), which must stay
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
Csense sensed VSS 5f
Cfold fold VSS 5f
Cenb enb VSS 5f
Cslow slow VSS 5f

.ends kildo_protect
