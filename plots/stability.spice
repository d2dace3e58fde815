* Kildo plot: loop gain at FB in the four load cases
.include ../benches/kildo_ldo_tail.spice
.include ../benches/pins.spice
.param vdd=1.8

vvin vin 0 {vdd}
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin tail fbdiv fbamp kildo_ldo_tail
iload vout 0 100u
cload vout 0 100p

* injection at the break, both off until a run turns one on
vinj fbamp fbdiv dc 0 ac 0
iinj 0 fbdiv dc 0 ac 0

.control
save v(fbdiv) v(fbamp) i(vinj)
set wr_singlescale
set wr_vecnames
foreach case 100u_0p 100u_100p 10m_0p 10m_100p
  * load current and capacitance from the case's name
  strcmp case_light $case 100u_0p
  if $case_light = 0
    alter @iload[dc] = 100u
    alter @cload[capacitance] = 0
  end
  strcmp case_order $case 100u_100p
  if $case_order = 0
    alter @iload[dc] = 100u
    alter @cload[capacitance] = 100p
  end
  strcmp case_order $case 10m_0p
  if $case_order = 0
    alter @iload[dc] = 10m
    alter @cload[capacitance] = 0
  end
  strcmp case_order $case 10m_100p
  if $case_order = 0
    alter @iload[dc] = 10m
    alter @cload[capacitance] = 100p
  end

  * voltage injection
  alter @iinj[acmag] = 0
  alter @vinj[acmag] = 1
  ac dec 40 10 1e9
  set voltage_plot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1e9

  * combine the two return ratios as benches/stability.meas does
  let tian_vx = {$voltage_plot}.v(fbdiv)
  let tian_vy = {$voltage_plot}.v(fbamp)
  let tian_iy = -i(vinj)
  let tian_tv = -tian_vx / tian_vy
  let tian_ti = 1 / tian_iy - 1
  let loop_gain = (tian_tv * tian_ti - 1) / (2 + tian_tv + tian_ti)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac loop_ugf when loop_db=0 fall=1
  meas ac loop_phase_ugf find loop_phase at=$&loop_ugf
  let loop_pm = 180 + loop_phase_ugf
  echo "pm_deg_$case = $&loop_pm"
  echo "ugf_hz_$case = $&loop_ugf"

  * frequency in Hz, loop gain in dB and its phase in degrees
  wrdata loop_{$case}.dat loop_db loop_phase
  unlet loop_ugf loop_phase_ugf loop_pm
end
.endc
.end
