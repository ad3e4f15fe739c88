* Pump currents at the lock voltage
{{includes}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}
Vhold PUMP 0 dc {{vlock}}
Vup UP 0 dc 0
Vupb UPB 0 dc {{vdd}}
Vdn DN 0 dc 0
Vdnb DNB 0 dc {{vdd}}
{{sources}}
{{instances}}
.options klu
.control
setplot const
let idle_current = 0
let sinking_current = 0
let sourcing_current = 0

* idle, both switches off
op
let idle_current = i(Vhold)

* UP on
alter vup dc = {{vdd}}
alter vupb dc = 0
op
let sinking_current = i(Vhold)

* DN on
alter vup dc = 0
alter vupb dc = {{vdd}}
alter vdn dc = {{vdd}}
alter vdnb dc = 0
op
let sourcing_current = i(Vhold)
print idle_current sinking_current sourcing_current
.endc
.end
