* Ring current from a fixed VREG
{{includes}}
.param vclamp={{first_vreg}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}
Vsupply VREG 0 dc {vclamp}
Vforce VCTRL 0 dc {{vctrl}}
{{instances}}

* The divider's clock input is a kit inv_1, so one stands in for the divider held in reset.
xdummy0 dummy0 PH0 VDD VSS sg13g2_inv_1
{{phase_loads}}
{{ring_kick}}
.options method=trap klu

.control
save i(Vsupply) v(PH0)
setplot const
let first_amps = 0
let second_amps = 0

* average the supply current over whole periods at the first level
tran {{step}} {{stop}}
meas tran from_time when v(PH0)={{half}} rise={{first_rise}}
meas tran to_time when v(PH0)={{half}} rise={{last_rise}}
meas tran amps avg i(Vsupply) from=$&from_time to=$&to_time
let first_amps = -amps
destroy all

* repeat at the second level, the start kick scaled with it
alterparam vclamp = {{second_vreg}}
reset
tran {{step}} {{stop}}
meas tran from_time when v(PH0)={{half}} rise={{first_rise}}
meas tran to_time when v(PH0)={{half}} rise={{last_rise}}
meas tran amps avg i(Vsupply) from=$&from_time to=$&to_time
let second_amps = -amps
destroy all
print first_amps second_amps
.endc
.end
