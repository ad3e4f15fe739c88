* Tristate phase-frequency detector

* Junctions of own devices use as = ad = w*0.29u and ps = pd = 2*(w+0.29u), single finger.

.subckt pfd REF FB RSTB UP UPB DN DNB VDD VSS

* clock the state flip-flops
Xtie dhigh VDD VSS sg13g2_tiehi                                  $ kit tie cell, keeps D off the supply rail
Xup_ff up_q up_qn REF dhigh reset_b VDD VSS sg13g2_dfrbp_1       $ smallest kit flop, REF is its only load
Xdn_ff dn_q dn_qn FB dhigh reset_b VDD VSS sg13g2_dfrbp_1        $ same cell as the UP flop for symmetric timing

* detect both states high
Xboth both_b up_q dn_q VDD VSS sg13g2_nand2_1                    $ light load, speed set by the delay chain

* delay the reset against the dead zone
Xdelay1 delay1 both_b VDD VSS sg13g2_dlygate4sd1_1               $ one kit delay cell sets most of the 300 ps
Xdelay2 delay2 delay1 VDD VSS sg13g2_inv_1                       $ trims the chain delay
Xdelay3 delay3 delay2 VDD VSS sg13g2_inv_1                       $ restores polarity

* gate the reset with RSTB
Xreset reset_b delay3 RSTB VDD VSS sg13g2_and2_1                 $ drives two flop reset pins
XCW_reset reset_b VSS cparasitic c=5f                             $ reset route to both flops

* buffer UP and UPB from the same node
XMup_an up_a up_qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ half the output stage, equal fan-out
XMup_ap up_a up_qn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ twice the n width for equal edges
XMup_tn up_qn VDD up_t VSS sg13_lv_nmos w=0.34u l=0.13u as=0.0986p ad=0.0986p ps=1.26u pd=1.26u   $ n width sets the UP rise against the UPB fall
XMup_tp up_qn VSS up_t VDD sg13_lv_pmos w=0.95u l=0.13u as=0.2755p ad=0.2755p ps=2.48u pd=2.48u       $ p width sets the UP fall against the UPB rise
XMup_on UP up_t VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u          $ drives 10 fF pump gate and route
XMup_op UP up_t VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u          $ drives 10 fF pump gate and route
XMupb_on UPB up_a VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        $ same as the UP output stage
XMupb_op UPB up_a VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u        $ same as the UP output stage

* buffer DN and DNB from the same node
XMdn_an dn_a dn_qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ mirror of the UP side
XMdn_ap dn_a dn_qn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ mirror of the UP side
XMdn_tn dn_qn VDD dn_t VSS sg13_lv_nmos w=0.34u l=0.13u as=0.0986p ad=0.0986p ps=1.26u pd=1.26u   $ mirror of the UP side
XMdn_tp dn_qn VSS dn_t VDD sg13_lv_pmos w=0.95u l=0.13u as=0.2755p ad=0.2755p ps=2.48u pd=2.48u       $ mirror of the UP side
XMdn_on DN dn_t VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u          $ mirror of the UP side
XMdn_op DN dn_t VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u          $ mirror of the UP side
XMdnb_on DNB dn_a VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        $ mirror of the UP side
XMdnb_op DNB dn_a VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u        $ mirror of the UP side

* load the routes to the pump
XCW_up UP VSS cparasitic c=5f                                     $ estimated route to pump switch
XCW_upb UPB VSS cparasitic c=5f                                   $ estimated route to pump switch
XCW_dn DN VSS cparasitic c=5f                                     $ estimated route to pump switch
XCW_dnb DNB VSS cparasitic c=5f                                   $ estimated route to pump switch

.ends pfd
