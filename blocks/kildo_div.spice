* Kildo feedback divider
.subckt kildo_div VOUT FB VSS

* upper string, VOUT to FB
* 99.4 um at w 0.35 makes 100 kOhm, and 1 MOhm per string draws 0.6 uA at 1.2 V
Xupper1 VOUT upper1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper3 upper2 upper3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper4 upper3 upper4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper5 upper4 upper5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper6 upper5 upper6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper7 upper6 upper7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper8 upper7 upper8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper9 upper8 upper9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xupper10 upper9 FB VSS sky130_fd_pr__res_high_po w=0.35 l=99.4

* lower string, FB to VSS
* matched to upper1
Xlower1 FB lower1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower5 lower4 lower5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower6 lower5 lower6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower7 lower6 lower7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower8 lower7 lower8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower9 lower8 lower9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* matched to upper1
Xlower10 lower9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99.4

* compensation capacitors
* Top plates go on FB, so the bottom-plate parasitics land on VOUT and VSS.
* 1.0 pF on FB makes the cap ratio track the MIM corners, where a lone feedforward cap against the fixed amplifier gate cannot
Xshunt FB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 1.3 pF is the shunt plus 0.3 pF for the amplifier gate and wiring, so the divider stays overcompensated at low C
Xfeedforward FB VOUT sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* estimated FB wiring
Cwire FB VSS 10f

.ends kildo_div
