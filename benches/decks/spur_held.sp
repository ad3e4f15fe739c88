* PFD, pump and filter held in lock
{{includes}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}
Vref ref_drive 0 pulse(0 {{vdd}} {{ref_delay}} {{edge}} {{edge}} {{width}} {{period}})
Rref ref_drive REF {{ref_ohms}}
Vfb fb_drive 0 pulse(0 {{vdd}} {{fb_delay}} {{edge}} {{edge}} {{width}} {{period}})
Rfb fb_drive FB {{ref_ohms}}
{{sources}}
{{instances}}

* The ring's VCTRL input, measured on the running ring at this band
Cring VCTRL VSS {{c_ring}}
.ic v(VCTRL)={{vlock}} v(PUMP)={{vlock}} v({{node}})={{vlock}}
.options method=trap klu
.control
save v(VCTRL)
tran {{step}} {{stop}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} v(VCTRL)
.endc
.end
