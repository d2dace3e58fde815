* Kildo pass device and divider for the model
.include @HEADER@
.include @NETLIST@

* pass device, VSG and VSD held
vpass_in pass_in 0 {vdd}
vpass_sg pass_in pass_gate 0.6
vpass_sd pass_in pass_out 0.6
xpass pass_in pass_gate pass_out 0 kildo_pass

* gate capacitance, gate driven from ground
vcap_in cap_in 0 {vdd}
vcap_gate cap_gate 0 {vdd - 0.6} ac 1
vcap_out cap_out 0 1.2 ac 0
xpass_cap cap_in cap_gate cap_out 0 kildo_pass

* divider
.csparam vdd_now = {vdd}
vdiv_out div_out 0 1.2 ac 1
xdiv div_out div_fb 0 kildo_div

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* divider at DC and 1 MHz
op
let div_ratio = v(div_fb) / v(div_out)
let div_i = -i(vdiv_out)
print div_ratio div_i > div_op.txt
ac lin 1 1e6 1e6
wrdata div_ac v(div_fb) i(vdiv_out)

* pass device current over VSG at five VSD
dc vpass_sg 0.3 1.6 0.02 vpass_sd 0.05 0.65 0.15
wrdata pass_iv i(vpass_sd)

* gate capacitance at three gate drives
foreach vsg 0.5 0.7 0.9
  let gate_v = vdd_now - $vsg
  alter vcap_gate dc = $&gate_v
  ac lin 1 1e5 1e5
  wrdata pass_cap_$vsg i(vcap_gate) i(vcap_out)
end

* drain capacitance at the last gate drive
alter vcap_gate ac = 0
alter vcap_out ac = 1
ac lin 1 1e5 1e5
wrdata pass_drain i(vcap_out)
.endc
.end
