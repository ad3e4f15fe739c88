* closed loop on transistors
{{includes}}
{{supply}}
{{sources}}
Vref ref_drive 0 pulse(0 {{vdd}} 1 {{edge}} {{edge}} {{ref_high}} {{ref_period}})
Rref ref_drive REF {{ref_ohms}}

* PLL and its phase loads
xpll VDD 0 REF B0 B1 B2 B3 B4 P0 P1 P2 I0 I1 I2 I3 EN_REG EN_DIV EN_CP PRESET PSEL0 PSEL1
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 FB VCTRL PHASE_OK pll
{{phase_loads}}

* start the filter, regulator and ring
.ic {{filter_state}} {{regulator_state}}
.param vclamp={{vclamp}}
{{ring_kick}}
.options method=trap klu
{{control}}
