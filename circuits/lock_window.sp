* Lock window

.subckt lock_window REF FB UP DN RSTB PHASE_OK VDD VSS
* Wire loads are estimated at 0.13 fF/um of Metal2 over substrate.

* Delay REF
* The chain is longer than the PFD's reset path by the 1 ns of the window, and both
* are made of kit cells, so the window follows the corner less than either delay.
Xref_delay1 ref_delay1 REF VDD VSS sg13g2_dlygate4sd3_1          $ longest kit delay cell, 350 ps at typical
Xref_delay2 ref_delay2 ref_delay1 VDD VSS sg13g2_dlygate4sd3_1   $ second 350 ps
Xref_delay3 ref_delay3 ref_delay2 VDD VSS sg13g2_dlygate4sd3_1   $ third 350 ps
Xref_delay4 ref_delay4 ref_delay3 VDD VSS sg13g2_dlygate4sd3_1   $ fourth 350 ps
Xref_delay5 ref_delay5 ref_delay4 VDD VSS sg13g2_dlygate4sd3_1   $ fifth 350 ps
Xref_delay6 ref_late ref_delay5 VDD VSS sg13g2_dlygate4sd2_1     $ 170 ps trims the window to about 1 ns
XCWref REF VSS cparasitic c=4f                                    $ tap from the PFD clock pin, about 30 um
XCWref_late ref_late VSS cparasitic c=3f                          $ chain to the sample flop, about 20 um

* Delay FB the same way
Xfb_delay1 fb_delay1 FB VDD VSS sg13g2_dlygate4sd3_1             $ copy of the REF chain
Xfb_delay2 fb_delay2 fb_delay1 VDD VSS sg13g2_dlygate4sd3_1      $ copy of the REF chain
Xfb_delay3 fb_delay3 fb_delay2 VDD VSS sg13g2_dlygate4sd3_1      $ copy of the REF chain
Xfb_delay4 fb_delay4 fb_delay3 VDD VSS sg13g2_dlygate4sd3_1      $ copy of the REF chain
Xfb_delay5 fb_delay5 fb_delay4 VDD VSS sg13g2_dlygate4sd3_1      $ copy of the REF chain
Xfb_delay6 fb_late fb_delay5 VDD VSS sg13g2_dlygate4sd2_1        $ copy of the REF chain
XCWfb FB VSS cparasitic c=4f                                      $ tap from the PFD clock pin, about 30 um
XCWfb_late fb_late VSS cparasitic c=3f                            $ chain to the sample flop, about 20 um

* Sample UP after REF and DN after FB
Xup_sample up_late up_late_b ref_late UP RSTB VDD VSS sg13g2_dfrbp_1    $ smallest kit flop, light load on UP
Xdn_sample dn_late dn_late_b fb_late DN RSTB VDD VSS sg13g2_dfrbp_1     $ same cell, so both sides match
XCWup UP VSS cparasitic c=3f                                      $ tap from the UP output, about 20 um
XCWdn DN VSS cparasitic c=3f                                      $ tap from the DN output, about 20 um

* Carry the DN sample into the REF domain
* It is taken on the falling edge of REF, half a period after the FB sample settles
* near lock, so neither sample races the other.
Xref_invert ref_b REF VDD VSS sg13g2_inv_1                        $ smallest inverter, one flop clock to drive
Xdn_carry dn_ref dn_ref_b ref_b dn_late RSTB VDD VSS sg13g2_dfrbp_1     $ smallest kit flop

* Register PHASE_OK on REF
Xinside inside up_late dn_ref VDD VSS sg13g2_nor2_1              $ high when neither sample saw a pulse
Xphase_ok PHASE_OK phase_ok_b REF inside RSTB VDD VSS sg13g2_dfrbp_1   $ drives the logic input only
XCWphase_ok PHASE_OK VSS cparasitic c=10f                         $ route to the control logic, about 80 um

.ends lock_window
