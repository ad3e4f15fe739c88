* band code {{code}}
let code = {{code}}
{{band}}
save {{saved}}
{{expect}}
{{timeline}}
tran $&max_step $&stop_time
let pass_current = {{current}}
let ring_phase = v(N0) - v(N4)
{{levels}}
let window_mean = 0
meas tran window_mean avg v(xregulator.tap{{code}}) from=$&window_start0 to=$&stop_time
let tap{{code}} = window_mean
destroy all
print {{figures}}
