* Pump charge for a ladder of phase errors
{{includes}}
Vdd VDD 0 dc {{vdd}}
Vref ref_drive 0 pulse(0 {{vdd}} {{ref_delay}} {{edge}} {{edge}} {{width}} {{period}})
Rref ref_drive ref {{ref_ohms}}
Vfb fb_drive 0 pwl({{fb_edges}})
Rfb fb_drive fb {{ref_ohms}}
{{sources}}
xpfd ref fb en up upb dn dnb VDD 0 pfd
xpump {{pump_pins}} IREF_PUMP out VDD 0 charge_pump
{{reference}}
Vout out 0 dc {{vout}}
.options method=trap klu

.control
save i(Vout)
tran {{step}} {{stop}} 0 {{max_step}}

* integrate the pump current over each counted cycle
{{measures}}
print {{names}}
.endc
.end
