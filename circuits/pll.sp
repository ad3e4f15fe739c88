* Eight-phase strobe PLL, top level

* The leaf blocks come from the cell netlist that the bench includes ahead of this file
.subckt pll VDD VSS REF B0 B1 B2 B3 B4 P0 P1 P2 I0 I1 I2 I3 EN_REG EN_DIV EN_CP PRESET PSEL0 PSEL1
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 FB VCTRL PHASE_OK

* reference currents
xbandgap VDD VSS EN_REG IREF_STRING IREF_PUMP VBG bandgap

* supply and band
xregulator VDD VSS EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator

* oscillator, two coupled cores
xring VREG VSS VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring

* phase buffers, phase k from Nk against N(k+4)
xbuffer0 N0 N4 PH0 VDD VSS buffer
xbuffer1 N1 N5 PH1 VDD VSS buffer
xbuffer2 N2 N6 PH2 VDD VSS buffer
xbuffer3 N3 N7 PH3 VDD VSS buffer
xbuffer4 N4 N0 PH4 VDD VSS buffer
xbuffer5 N5 N1 PH5 VDD VSS buffer
xbuffer6 N6 N2 PH6 VDD VSS buffer
xbuffer7 N7 N3 PH7 VDD VSS buffer

* feedback divider on PH0
xdivider PH0 P0 P1 P2 EN_DIV FB VDD VSS divider

* dummy divider inputs on the other phases
* Each copies the divider's clock input stage, so every phase sees the load that PH0 sees.
xdummy1 dummy1 PH1 VDD VSS sg13g2_inv_1
xdummy2 dummy2 PH2 VDD VSS sg13g2_inv_1
xdummy3 dummy3 PH3 VDD VSS sg13g2_inv_1
xdummy4 dummy4 PH4 VDD VSS sg13g2_inv_1
xdummy5 dummy5 PH5 VDD VSS sg13g2_inv_1
xdummy6 dummy6 PH6 VDD VSS sg13g2_inv_1
xdummy7 dummy7 PH7 VDD VSS sg13g2_inv_1

* detector, pump and filter
xpfd REF FB EN_CP UP UPB DN DNB VDD VSS pfd
xpump UP UPB DN DNB EN_CP PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF_PUMP PUMP VDD VSS charge_pump
xfilter PUMP VCTRL VSS loop_filter

* phase window for the lock detector
xlock REF FB UP DN EN_CP PHASE_OK VDD VSS lock_window
.ends pll
