* kit gate delay
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}}
Vin in_drive 0 pulse(0 {{vdd}} 1n {{edge}} {{edge}} 2n 4n)
Rin in_drive in {{source_ohms}}
xdrive mid in VDD 0 sg13g2_inv_1
xgate out mid VDD 0 sg13g2_inv_1
xload load out VDD 0 sg13g2_inv_1
.options method=trap
.control
let half = {{half}}
tran 1p 6n
meas tran rise_delay trig v(mid) val=$&half fall=1 targ v(out) val=$&half rise=1
meas tran fall_delay trig v(mid) val=$&half rise=1 targ v(out) val=$&half fall=1
print rise_delay fall_delay
.endc
.end
