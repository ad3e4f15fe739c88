* ring noise at the cycle's bias points
.include {{header}}
.include {{cells}}
Vss VSS 0 dc 0
Vvreg VREG 0 dc {{vreg}} ac 1
Vctrl VCTRL 0 dc {{vlock}}
xring VREG VSS VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring

* Each phase node is held through a noiseless resistor, so its voltage noise reads as current in A/rtHz
{{holds}}
.control
set wr_singlescale
set wr_vecnames
{{points}}
echo ring noise done
.endc
.end
