* kit gate edge noise
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}} ac 1
Vin in 0 dc {{input}}
xdrive mid in VDD 0 sg13g2_inv_1
xgate out mid VDD 0 sg13g2_inv_1
xload load out VDD 0 sg13g2_inv_1

* Hold the gate's output at VDD/2, where its edge crosses, and read the noise current there
Vhold hold 0 dc {{half}}
Rhold hold out {{hold_ohms}} noisy=0
.control
op
let drive_current = abs(i(Vhold))
print drive_current
noise v(out) vdd dec 10 1k 10g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {{data}} onoise_spectrum
.endc
.end
