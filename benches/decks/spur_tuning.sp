* ring gain, gain count and VCTRL load at one band
{{circuit}}
.control
save v(PH0) i(Vforce)
tran {{step}} {{stop}} 0 {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} v(PH0) i(Vforce)
.endc
.end
