* VREG start and band steps on the ring's load
{{includes}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}
{{sources}}
{{instances}}

* Draw the ring's current as a power law of VREG through two running points of the ring
Bload VREG VSS i = {{load_amps}}*pow(max(v(VREG), 0)/{{load_volts}}, {{load_power}})

* Start with the string's filter empty, as after power-up
.ic v(IREF_STRING)=0
.options method=trap klu

.control
setplot const
let first_level = 0
let second_level = 0

* read the settled VREG of both codes
{{first_code}}
op
let first_level = v(VREG)
destroy all
{{second_code}}
op
let second_level = v(VREG)
destroy all

* enable, then step the code away and back
save v(VREG)
tran {{step}} {{stop}}
set wr_singlescale
set wr_vecnames
wrdata vreg_step.txt v(VREG)
destroy all

* enable again on the first code and follow the slow creep on coarser steps
{{hold_first}}
tran {{creep_step}} {{creep_stop}}
wrdata vreg_creep.txt v(VREG)
destroy all
print first_level second_level
.endc
.end
