* VCTRL charge step on one band code, started on its settled regulator
{{circuit}}
.ic v(VREG)={{vreg}} v(xregulator.gate)={{gate}} v(xregulator.feedback_half)={{feedback}}
.control
save v(N0) v(N4) i(Vforce)
setplot const
let c_vctrl = 0
let period = {{period}}
let before = {{start_cycles}}*period
let edge = before + {{cycles}}*period
let edgeb = edge + 50e-12
let stop_time = edge + {{tail_cycles}}*period
let max_step = period/{{steps}}
alter @vforce[pwl] = [ 0 {{level}} $&edge {{level}} $&edgeb {{stepped}} ]
tran $&max_step $&stop_time
let ring_phase = v(N0) - v(N4)

* integrate the charge over whole periods either side of the step
let after = edge + period
meas tran period_after trig ring_phase val=0 rise=1 from=$&after targ ring_phase val=0 rise=2 from=$&after
let after_end = edge + {{cycles}}*period_after
meas tran charge_before integ i(Vforce) from=$&before to=$&edge
meas tran charge_after integ i(Vforce) from=$&edge to=$&after_end
let c_vctrl = (charge_before - charge_after)/{{step}}
destroy all
print c_vctrl
.endc
.end
