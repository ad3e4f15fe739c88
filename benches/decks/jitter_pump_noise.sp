* pump output noise current
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}} ac 1
{{pins}}
xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 IREF_PUMP out VDD 0 charge_pump
{{reference}}

* Both switches are on and the output is held at the lock voltage, as during the PFD's reset pulse
Vhold hold 0 dc {{vlock}}
Rhold hold out {{hold_ohms}} noisy=0
.control
noise v(out) vdd dec 10 1k 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {{data}} onoise_spectrum
.endc
.end
