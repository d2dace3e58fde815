* Loop gain measurement, known answer
* A lossy integrator (6.283 uS into 1 pF and 1 GOhm) and a 5 MHz pole drive
* 300 kOhm into 0.2653 pF at the amplifier's side of the break, which puts a
* 2 MHz pole that a plain voltage break would lose. Hand results: 75.95 dB at
* DC; unity gain at 897.9 kHz with 55.65 deg; 16.90 dB of gain margin. With the
* transconductance doubled the margin is 35.79 deg, and quadrupled 15.27 deg;
* the lowest must be kept whichever order the forced cases run in.
* expect pm_deg 55.65 0.1
* expect ugf_hz 897.9e3 2e3
* expect gain_margin_db 16.90 0.05
* expect loop_gain_db 75.95 0.02
* expect pm_boost_deg 15.27 0.1
* expect pm_boost_deg_reversed 15.27 0.1
gamp integrator 0 fbamp 0 6.283185e-6
cint integrator 0 1p
rint integrator 0 1g
ebuffer1 stage 0 integrator 0 1
rpole stage pole 1k
cpole pole 0 31.83p
ebuffer2 drive 0 pole 0 1
rdivider drive fbdiv 300k
cgate fbamp 0 0.2653p
vinj fbamp fbdiv dc 0 ac 0
iinj 0 fbdiv dc 0 ac 0
.control
foreach order 1 2
  set boost_pm = 1000
  if $order = 1
    set forced_list = ( 0 1 3 )
  else
    set forced_list = ( 3 1 )
  end
  foreach forced $forced_list
    let scale = 6.283185e-6 * (1 + $forced)
    alter @gamp[gain] = $&scale
    alter @iinj[acmag] = 0
    alter @vinj[acmag] = 1
    ac dec 40 10 1e9
    set voltage_plot = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 10 1e9
    let tian_vx = {$voltage_plot}.v(fbdiv)
    let tian_vy = {$voltage_plot}.v(fbamp)
    let tian_iy = -i(vinj)
    .include ../../benches/stability.meas
  end
  if $order = 1
    echo "pm_boost_deg = $boost_pm"
  else
    echo "pm_boost_deg_reversed = $boost_pm"
  end
end
.endc
.end
