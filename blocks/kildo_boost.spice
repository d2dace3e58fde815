* Kildo dynamic bias booster

.subckt kildo_boost VIN VSS EN VSNS NB PB TAIL DET

* bias the dip replica
* about 85 nA from NB, narrower than the NB diode to save VIN current
XREPBIASP REPP NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same L as XDIP, so XDIP rests at 22/4 of the replica current
XREPP REPP REPP VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.27 pF, so the charge that XREPBIASP draws as NB turns on moves REPP by millivolts
XREPPCAP VSS REPP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter the dip gate
* 0.6 us with XCP at tt
XRP REPP GP VSS sky130_fd_pr__res_high_po w=0.35 l=612
* 1 pF, well above the XDIP gate load
XCP GP VSNS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* filter the dip well
* The well of XDIP is driven with its gate, because the pfet subthreshold
* slope alone (about 55 mV per e-fold) is too shallow for a 150 mV dip.
* same time constant as the gate filter
XRB VIN BP VSS sky130_fd_pr__res_high_po w=0.35 l=612
* same 1 pF as XCP
XCB BP VSNS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* dip booster
* short device, so its small gate barely loads PB
* two 2.75 um fingers cap the dip tail near 40 uA; a third took it to 64 uA at
* ff, 0 C, VIN 1.95 V, where pm_boost with that forced at 10 mA fell to 16 degrees
XLIMITP SP PB VIN VIN sky130_fd_pr__pfet_01v8 W=5.5 L=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
* rests near 0.45 uA, wide enough to stay subthreshold up to the cap
XDIP FOLD GP SP BP sky130_fd_pr__pfet_01v8 W=22 L=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58

* bias the rise replica
* 100 nA from PB
XREPBIASN REPN PB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a third of XRISE, so XRISE rests at 0.3 uA; 1 um long for matching
XREPN REPN REPN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* filter the rise gate
* same time constant as the dip filters
XRN REPN GN VSS sky130_fd_pr__res_high_po w=0.35 l=612
* same 1 pF as XCP
XCN GN VSNS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* rise booster
* The rise cap is set by the number of limit units, short so that their gates
* barely load NB. Eight units put 24 to 26 uA into TAIL on the extracted core,
* which the Miller zero keeps stable at 100 uA of load; six left the overshoot
* at 262 mV at ss_hot.
XLIMITN1 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN2 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN3 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN4 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN5 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN6 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN7 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITN8 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three XREPN units wide; 0.3 uA of rest puts the device nearer its turn-on
XRISE RISE GN SN VSS sky130_fd_pr__nfet_01v8 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* unity mirror, 6 um2 per device for matching, kept conducting by the rise rest current
XFOLDP RISE RISE VIN VIN sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unity copy of XFOLDP
XMIRRORP FOLDR RISE VIN VIN sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* subtract the dip rest current
* A resistor sinks the rest current instead of a current source. It holds
* FOLD near 0.3 V at rest, which cuts the charge FOLD needs to turn on XSINK.
* about 700 kohm, a threshold near 0.5 uA into FOLD
XREST FOLD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700

* fold the dip current into the tail
* small diode, so the fold gain to XSINK is about 10 and FOLD stays light
XFOLD FOLD FOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 25 uA with TAIL at 0.15 V; lvt for the headroom
XSINK TAIL FOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fold the rise current into the tail
* The rise booster has a fold node of its own. On a shared node the dip
* device's rest current dropped out at the start of every rise, and the rise
* rest current at the start of every dip, so each side first had to recharge it.
* about 800 kohm takes the 0.3 uA rise rest current, so FOLDR rests below XSINKR's threshold
XRESTR FOLDR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800
* 1.2 um2 per device, because this mirror's offset moves the overshoot most
XFOLDR FOLDR FOLDR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* ten times XFOLDR
XSINKR TAIL FOLDR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* hold the filters at the rails until VOUT has settled
* While EN is low, or VOUT is below an NMOS threshold, DELAY is emptied at
* once and GP, BP and SP sit on VIN and GN on VSS. DELAY then refills from PB,
* so the filter capacitors take up VOUT's rise with their nodes on the rails.
* Each filter node is one-way through its replica, so it cannot be held there.

* invert EN
* Minimum length on the logic devices that see fast inputs keeps their
* gate-to-drain charge, and so the kick on their outputs, small.
XENINVP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 fF, so the EN edge does not pull ENB below VSS through the inverter
XENBCAP VIN ENB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detect a shorted output
* about 18 nA, the only standing current of the hold; 19 um long to keep the
* ground current within 0.3 uA of the design before protection, and short of
* 20 um, where the kit's narrow pfet bin has a negative Pclm at the ss corner
XDETLOAD DET PB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold DET at VIN while EN is low, where nothing else drives it
XDETEN DET EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDETECT DET VSNS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 130 fF, so EN, VSNS and PB edges move DET by millivolts
XDETCAP VSS DET VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clamp the filter nodes that a short pulls below VSS
* Each clamp sources current from VIN only once its node falls a threshold
* below the clamp's gate, so it carries nothing at rest or on a load step.
XCLAMPGP VIN NB GP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* supplies the current that XRN draws from REPN while GN is low
XCLAMPREPN VIN NB REPN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull DET up within tens of nanoseconds of a short
* Off while VSNS is up: 0.2 nA at tt and 15 nA at ff_hot, VIN 1.95 V, against
* the 5 to 13 uA that fire the hold when VSNS falls to VSS.
XDETSHORT DET VSNS VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* empty the delay
* minimum length, so their channel charge moves DELAY by 2 mV
XRESETEN DELAY ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETSHORT DELAY DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* refill the delay
* about 14 nA into 0.54 pF releases the hold some 35 us after VOUT is up
* The kit's pfet bin for 1 to 3 um wide, 8 to 20 um long devices has a negative
* Pclm at the ss corner, which stops ngspice, so this one is 0.55 um wide.
XDELAYFEED DELAY PB VIN VIN sky130_fd_pr__pfet_01v8 W=0.55 L=16 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XDELAYCAP VSS DELAY VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.34 pF that holds while DELAY sits near VSS, where XDELAYCAP has no channel,
* so DET's fall at the end of a hold kicks DELAY below VSS by a few millivolts only
XDELAYPCAP VIN DELAY VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* square up the release
XINVERTP HOLDN DELAY VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVERTN HOLDN DELAY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREADYP READY HOLDN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREADYN READY HOLDN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 134 fF, so HOLDN's edge, beside READY's track, kicks READY above VIN by millivolts only
XREADYCAP VSS READY VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the filter nodes and the dip source
* minimum length, so a fast VOUT edge moves a held node little
XHOLDGP GP READY VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHOLDBP BP READY VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHOLDGN GN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SP floats once XLIMITP is off, and PB's rise or GP's would lift it above VIN
XHOLDSP SP READY VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steady PB
* 1.1 pF, so the charge drawn as the bias turns on moves PB by about 10 mV
XPBCAP VSS PB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends kildo_boost
