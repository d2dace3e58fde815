* Loop gain measurement, current injection missing
* The current-injection run is never made, so no figure may print.
* expect-missing pm_deg
* expect-missing ugf_hz
* expect-missing loop_gain_db
gamp integrator 0 fbamp 0 6.283185e-6
cint integrator 0 1p
rint integrator 0 1g
rdivider integrator fbdiv 300k
cgate fbamp 0 0.2653p
vinj fbamp fbdiv dc 0 ac 1
.control
set forced = 0
set boost_pm = 1000
ac dec 40 10 1e9
let tian_vx = v(fbdiv)
let tian_vy = v(fbamp)
.include ../../benches/stability.meas
.endc
.end
