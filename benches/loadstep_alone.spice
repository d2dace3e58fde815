* Kildo load step without the baseline
.include loadstep_regulator.spice

.control
.include loadstep_run.spice
set step_sides = ( dut )
.include loadstep.meas
.endc
.end
