* Kildo loop gain at FB
.include kildo_ldo_tail.spice
.include pins.spice
.param vdd=1.8 iload=100u cload=100p
.param rise_cap=26u dip_cap=42u
.csparam load_now = {iload}
.csparam cload_now = {cload}
.csparam rise_cap_now = {rise_cap}
.csparam dip_cap_now = {dip_cap}

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin tail fbdiv fbamp kildo_ldo_tail
iload vout 0 {iload}
cload vout 0 {cload}

* injection at the break, both off until a run turns one on
vinj fbamp fbdiv dc 0 ac 0
iinj 0 fbdiv dc 0 ac 0

* extra tail current standing in for a booster at its cap: the largest cap that
* the booster bench shows over the corners on the extracted core, 25.6 uA rising
* and 39.7 uA falling, rounded up
iforce tail 0 0

.control
save v(fbdiv) v(fbamp) i(vinj)
set boost_pm = 1000

* decide which forced cases apply at this load
if load_now lt 1m
  set forced_list = ( 0 $&rise_cap_now $&dip_cap_now )
else
  set forced_list = ( 0 $&dip_cap_now )
end
set wide_load = 0
if cload_now gt 50p
  set wide_load = 1
end

foreach forced $forced_list
  alter @iforce[dc] = $forced

  * voltage injection
  alter @iinj[acmag] = 0
  alter @vinj[acmag] = 1
  ac dec 40 10 1e9
  set voltage_plot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1e9
  let tian_vx = {$voltage_plot}.v(fbdiv)
  let tian_vy = {$voltage_plot}.v(fbamp)
  let tian_iy = -i(vinj)
  .include stability.meas
end

* print the forced cases only into 100 pF, where their row applies
if $wide_load = 1
  echo "pm_boost_deg = $boost_pm"
end
.endc
.end
