* Kildo load profile on the model
.include @ROOT@/benches/pins.spice
.include @CARD@
.param vdd=@VDD@ cload=100p
.temp @TEMP@

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
ndut vin 0 vout vref ibias vin kildo_ldo_fitted
iload vout 0 PWL(@LOAD@)
cload vout 0 {cload}

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 2n @STOP@
let band_low = 1.2 * 0.97
let band_high = 1.2 * 1.03
let outside = (v(vout) lt band_low) + (v(vout) gt band_high)
meas tran vout_least min v(vout) from=@SETTLE@ to=@STOP@
meas tran vout_greatest max v(vout) from=@SETTLE@ to=@STOP@
meas tran outside_s integ outside from=@SETTLE@ to=@STOP@
let outside_us = 1e6 * outside_s
echo "profile_vout_least = $&vout_least"
echo "profile_vout_greatest = $&vout_greatest"
echo "profile_outside_us = $&outside_us"
linearize v(vout)
wrdata profile_vout v(vout)
.endc
.end
