600 MHz pulses for the wrdata reader tests
VA sa 0 PULSE(0 1.2 0 30p 30p 0.636667n 1.666667n)
RA sa a 1k
CA a 0 20f
VB sb 0 PULSE(0 1.2 300p 30p 30p 0.636667n 1.666667n)
RB sb b 1k
CB b 0 20f
.options method=trap
.tran 8.333333p 10n 0 8.333333p
.control
set wr_singlescale
set wr_vecnames
run
linearize v(a) v(b)
wrdata pulse_600mhz.txt v(a) v(b)
.endc
.end
