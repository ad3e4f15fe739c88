* level {{level}} of code {{code}}, whole periods from its first crossing
let t_first = 0
let t_last = 0
meas tran t_first when ring_phase=0 cross=1 from=$&window_start{{level}} to=$&window_end{{level}}
meas tran t_last when ring_phase=0 cross={{last}} from=$&window_start{{level}} to=$&window_end{{level}}
if t_first > 0
  if t_last > t_first
    let f{{code}}_{{level}} = {{periods}}/(t_last - t_first)
  end
end
if f{{code}}_{{level}} > 0
  let window_mean = 0
  meas tran window_mean avg v(VREG) from=$&t_first to=$&t_last
  let vreg{{code}}_{{level}} = window_mean
  let window_mean = 0
  meas tran window_mean avg pass_current from=$&t_first to=$&t_last
  let pass{{code}}_{{level}} = window_mean
  let window_mean = 0
  meas tran window_mean avg v(xregulator.gate) from=$&t_first to=$&t_last
  let gate{{code}}_{{level}} = window_mean
  let window_mean = 0
  meas tran window_mean avg v(xregulator.feedback_half) from=$&t_first to=$&t_last
  let feedback{{code}}_{{level}} = window_mean
else
  let f{{code}}_{{level}} = expect{{level}}
  let failures = failures + 1
  echo code {{code}} level {{level}}: no frequency
end
