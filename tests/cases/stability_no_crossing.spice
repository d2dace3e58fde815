* Loop gain measurement, loop that never reaches unity gain
* With 6.3 pS in the integrator the loop gain stays below 0 dB, so no phase
* margin may print.
* expect-missing pm_deg
* expect-missing ugf_hz
gamp integrator 0 fbamp 0 6.283185e-12
cint integrator 0 1p
rint integrator 0 1g
rdivider integrator fbdiv 300k
cgate fbamp 0 0.2653p
vinj fbamp fbdiv dc 0 ac 1
iinj 0 fbdiv dc 0 ac 0
.control
set forced = 0
set boost_pm = 1000
ac dec 40 10 1e9
set voltage_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1e9
let tian_vx = {$voltage_plot}.v(fbdiv)
let tian_vy = {$voltage_plot}.v(fbamp)
let tian_iy = -i(vinj)
.include ../../benches/stability.meas
.endc
.end
