* Start-up measurement, output missing
* The output vector reads a node that does not exist, so nothing may print.
* expect-missing dev_pct
* expect-missing startup_us
vout out 0 PWL(0 0 20u 1.2 80u 1.2)
.control
tran 20n 80u
let rise_out = v(nowhere)
.include ../../benches/startup.meas
.endc
.end
