* phases sample run from its operating point
{{circuit}}
{{start}}
.control
save {{saved}}
tran {{step}} {{stop}} 0 {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} {{saved}}
print {{names}}
.endc
.end
