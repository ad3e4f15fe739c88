* filter noise at VCTRL
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}} ac 1
{{pins}}
xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 IREF_PUMP vin VDD 0 charge_pump
{{reference}}
xfilter vin vctrl 0 loop_filter
Cring vctrl 0 {{c_vctrl}}

* Hold the floating node's DC level through a large noiseless resistor, a pole near 600 Hz
Vbias bias 0 dc {{vlock}}
Rbias bias vin {{bias_ohms}} noisy=0
.control
noise v(vctrl) vdd dec 10 1k 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {{data}} onoise_spectrum
.endc
.end
