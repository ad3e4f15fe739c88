* PFD, pump and filter held in lock with the running ring on VCTRL
{{includes}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}
Vref ref_drive 0 pulse(0 {{vdd}} {{ref_delay}} {{edge}} {{edge}} {{width}} {{period}})
Rref ref_drive REF {{ref_ohms}}
Vfb fb_drive 0 pulse(0 {{vdd}} {{fb_delay}} {{edge}} {{edge}} {{width}} {{period}})
Rfb fb_drive FB {{ref_ohms}}
{{sources}}
{{instances}}

* regulator at the band, as in the tuning run
.param vclamp={{vclamp}}

* The divider's clock input is a kit inv_1, so one stands in for the divider held in reset.
xdummy0 dummy0 PH0 VDD VSS sg13g2_inv_1
{{phase_loads}}
{{ring_kick}}
.ic v(VCTRL)={{vlock}} v(PUMP)={{vlock}} v({{node}})={{vlock}}
.options method=trap klu
.control
save v(VCTRL) v(PH0)
tran {{step}} {{stop}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} v(VCTRL) v(PH0)
.endc
.end
