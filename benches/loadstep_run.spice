* Load step run and regulator probes
* The tail current is a device current that the extracted core does not name,
* so the fold nodes that drive the two booster sinks are probed instead, by the
* names that the extraction gives them (block instance, underscore, net).
save v(vout) v(vref) v(xdut.gate) v(xdut.xcore.xboost_fold) v(xdut.xcore.xboost_foldr)
tran 10n 50u

* name the probes for the measurement
let dut_out = v(vout)
let dut_gate = v(xdut.gate)
let dut_ref = v(vref)
let dut_fold = v(xdut.xcore.xboost_fold)
let dut_foldr = v(xdut.xcore.xboost_foldr)
let edge_first = 10e-6
let edge_second = 30e-6
let edge_stop = 50e-6
