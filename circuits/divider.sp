* Modular 2/3 feedback divider

* QOUT is held low for one extra CLKIN cycle while MODOUT and P are both high
.subckt divider_cell CLKIN MODIN P RSTB QOUT MODOUT VDD VSS

* toggle the prescaler flip-flop
Xnext next_q MODOUT P QOUT VDD VSS sg13g2_a21oi_1                      $ single stage keeps the toggle loop short
Xq_master q_master next_q CLKIN RSTB VDD VSS sg13g2_dllrq_1            $ drive 1 is enough for one gate input
Xq_slave QOUT q_master CLKIN RSTB VDD VSS sg13g2_dlhrq_1               $ drive 1 covers the next cell clock and two own gates

* sample MODIN at the end of cycle
Xmod next_mod MODIN QOUT VDD VSS sg13g2_and2_1                         $ smallest kit AND, off the toggle loop
Xm_master m_master next_mod CLKIN RSTB VDD VSS sg13g2_dllrq_1          $ drive 1 is enough for one gate input
Xm_slave MODOUT m_master CLKIN RSTB VDD VSS sg13g2_dlhrq_1             $ drive 1 covers the previous cell and one own gate

.ends divider_cell

.subckt divider CLK P0 P1 P2 EN FB VDD VSS

* buffer the input clock
Xclk_in clk_b CLK VDD VSS sg13g2_inv_1                                 $ smallest kit inverter, sets the CLK input load
Xclk_drive clk_int clk_b VDD VSS sg13g2_inv_2                          $ drives four latch gates of the first cell
XCW_clk clk_int VSS cparasitic c=5f                                     $ clock route to the first cell

* release the reset on a CLK falling edge
* EN is sampled on clk_b so that the chain leaves reset half a CLK period
* before the next rising edge, which fixes the latency after EN.
Xtie en_high VDD VSS sg13g2_tiehi                                      $ kit tie cell for the synchronizer input
Xsync1 sync1 sync1_n clk_b en_high EN VDD VSS sg13g2_dfrbp_1            $ smallest kit flop, EN low clears it at once
Xsync2 sync2 sync2_n clk_b sync1 EN VDD VSS sg13g2_dfrbp_1              $ second stage against metastability
Xreset_drive chain_rstb sync2 VDD VSS sg13g2_buf_4                     $ drives twelve latch reset pins
XCW_reset chain_rstb VSS cparasitic c=10f                               $ reset route along the chain

* chain the three cells
Xcell1 clk_int mod2 P0 chain_rstb q1 mod1 VDD VSS divider_cell
Xcell2 q1 mod3 P1 chain_rstb q2 mod2 VDD VSS divider_cell
Xcell3 q2 mod_last P2 chain_rstb q3 mod3 VDD VSS divider_cell
Xmod_tie mod_last VDD VSS sg13g2_tiehi                                 $ last cell always sees MODIN high
XCW_q1 q1 VSS cparasitic c=3f                                           $ short route to the second cell
XCW_q2 q2 VSS cparasitic c=3f                                           $ short route to the third cell

* drive FB from the first cell MODOUT
Xfb_drive FB mod1 VDD VSS sg13g2_buf_2                                 $ drives the PFD flop and its route

.ends divider
