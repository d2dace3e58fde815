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
option numdgt=8
tran 2n @STOP@
let profile_out = v(vout)
let profile_settle = @SETTLE@
let profile_stop = @STOP@
.include @ROOT@/model/profile.meas
.endc
.end
