* band table run, one band code after another
{{circuit}}
.control
setplot const
let failures = 0
let rest = 0
let clamp = 0
let code = 0
let max_step = 0
let stop_time = 0
let t_first = 0
let t_last = 0
let window_mean = 0
{{declared}}
{{codes}}
print failures
.endc
.end
