* oscillator on a held supply
{{includes}}
.param vclamp={{clamp}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}

* VREG is held through 1 ohm at the regulator's level for the band. The regulator's 100 pF output holds it at
* the ring's rate, and its noise is added from the regulator noise run.
Vsupply supply 0 {{supply}}
Rsupply supply VREG 1
Vforce force 0 {{vctrl}}
Rforce force VCTRL 100
{{instances}}

* The divider's clock input is a kit inv_1
xdummy0 dummy0 PH0 VDD VSS sg13g2_inv_1
{{loads}}
{{extra}}
{{start}}
.options method=trap klu
.control
save {{saved}}
tran {{step}} {{stop}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} {{saved}}
.endc
.end
