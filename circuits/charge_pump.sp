* Steered charge pump

.subckt charge_pump UP UPB DN DNB EN PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF VOUT VDD VSS
* Junctions of every MOSFET follow as = ad = w*0.29u and ps = pd = 2*(w + ng*0.29u).
* Wire loads are estimated at 0.13 fF/um of Metal2 over substrate.

* Take the reference current
* IREF is the bandgap's V_BG/R copy, sourced into the diode. R is rppd like R1, so Icp x R1 follows
* neither the supply nor the resistor corner.
XRin IREF nbias VSS rppd w=1u l=2u b=0 $ route from the bandgap, in series with its current source so the diode sees the whole current
XMNref nbias nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ four sink units, so each unit carries 6.25 uA
XMNleg pbias nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ two sink units, 12.5 uA into the source diode
XMPdiode pbias pbias VDD VDD sg13_lv_pmos w=12.24u l=2u ng=2 as=3.5496p ad=3.5496p ps=25.64u pd=25.64u $ 2% wider than two source units, which centres DN on UP at mid-window
XCWnbias nbias VSS cparasitic c=26f $ bias line to ten sink gate switches, about 200 um
XCWpbias pbias VSS cparasitic c=26f $ bias line to ten source gate switches, about 200 um

* Clear EN during preset
XMNen en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPen en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic
XMNenint1 en_int en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMNenint2 en_int PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMPenint1 enint_stack en_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ static path
XMPenint2 en_int PRESET enint_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ static path
XMNenintb en_int_b en_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMPenintb en_int_b en_int VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path

* Keep the arrays running through preset
* The arrays start with preset and stop only once both EN and the delayed preset are low. Starting
* them on the release edge would pull nbias and pbias while the unit gates charge, and the replica
* would carry that step onto VOUT.
XMNarray1 array_off EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ three-input NOR
XMNarray2 array_off PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ three-input NOR
XMNarray3 array_off preset_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ three-input NOR
XMParray1 array_stack1 EN VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three-input NOR
XMParray2 array_stack2 PRESET array_stack1 VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three-input NOR
XMParray3 array_off preset_late array_stack2 VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three-input NOR
XMNarrayon array_on array_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMParrayon array_on array_off VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic

* Enable the code groups
* The arrays stop while EN is low outside preset, so both tails settle onto the idle node
* and the switch junctions next to VOUT see almost no reverse voltage.
XMNgroup11 group1_off I0 group1_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup12 group1_stack array_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup11 group1_off I0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup12 group1_off array_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup1on group1_on group1_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMPgroup1on group1_on group1_off VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup21 group2_off I1 group2_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup22 group2_stack array_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup21 group2_off I1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup22 group2_off array_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup2on group2_on group2_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMPgroup2on group2_on group2_off VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup31 group3_off I2 group3_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup32 group3_stack array_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup31 group3_off I2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup32 group3_off array_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup3on group3_on group3_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMPgroup3on group3_on group3_off VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup41 group4_off I3 group4_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup42 group4_stack array_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup41 group4_off I3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMPgroup42 group4_off array_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path
XMNgroup4on group4_on group4_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static path
XMPgroup4on group4_on group4_off VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static path

* Sink 1 + 1 + 2 + 4 + 8 units
XMNsink0 sink_tail sink_gate0 VSS VSS sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ base unit of 6.25 uA, long for output resistance
XMNsink1 sink_tail sink_gate1 VSS VSS sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one unit for I0
XMNsink2 sink_tail sink_gate2 VSS VSS sg13_lv_nmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ two units for I1
XMNsink3 sink_tail sink_gate3 VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ four units for I2
XMNsink4 sink_tail sink_gate4 VSS VSS sg13_lv_nmos w=16u l=4u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u $ eight units for I3
XMNsinkpass0 nbias array_on sink_gate0 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsinkpass0 nbias array_off sink_gate0 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMNsinkoff0 sink_gate0 array_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the group off
XMNsinkpass1 nbias group1_on sink_gate1 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsinkpass1 nbias group1_off sink_gate1 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMNsinkoff1 sink_gate1 group1_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the group off
XMNsinkpass2 nbias group2_on sink_gate2 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsinkpass2 nbias group2_off sink_gate2 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMNsinkoff2 sink_gate2 group2_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the group off
XMNsinkpass3 nbias group3_on sink_gate3 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsinkpass3 nbias group3_off sink_gate3 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMNsinkoff3 sink_gate3 group3_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the group off
XMNsinkpass4 nbias group4_on sink_gate4 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsinkpass4 nbias group4_off sink_gate4 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMNsinkoff4 sink_gate4 group4_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the group off
XCWsink sink_tail VSS cparasitic c=13f $ tail joining the five sink groups, about 100 um

* Source 1 + 1 + 2 + 4 + 8 units
XMPsource0 source_tail source_gate0 VDD VDD sg13_lv_pmos w=6u l=2u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ base unit of 6.25 uA, at the sink unit's current
XMPsource1 source_tail source_gate1 VDD VDD sg13_lv_pmos w=6u l=2u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ one unit for I0
XMPsource2 source_tail source_gate2 VDD VDD sg13_lv_pmos w=12u l=2u ng=2 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ two units for I1
XMPsource3 source_tail source_gate3 VDD VDD sg13_lv_pmos w=24u l=2u ng=4 as=6.96p ad=6.96p ps=50.32u pd=50.32u $ four units for I2
XMPsource4 source_tail source_gate4 VDD VDD sg13_lv_pmos w=48u l=2u ng=8 as=13.92p ad=13.92p ps=100.64u pd=100.64u $ eight units for I3
XMNsourcepass0 pbias array_on source_gate0 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourcepass0 pbias array_off source_gate0 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourceoff0 source_gate0 array_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the group off
XMNsourcepass1 pbias group1_on source_gate1 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourcepass1 pbias group1_off source_gate1 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourceoff1 source_gate1 group1_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the group off
XMNsourcepass2 pbias group2_on source_gate2 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourcepass2 pbias group2_off source_gate2 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourceoff2 source_gate2 group2_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the group off
XMNsourcepass3 pbias group3_on source_gate3 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourcepass3 pbias group3_off source_gate3 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourceoff3 source_gate3 group3_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the group off
XMNsourcepass4 pbias group4_on source_gate4 VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourcepass4 pbias group4_off source_gate4 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ gate switch, no DC current
XMPsourceoff4 source_gate4 group4_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the group off
XCWsource source_tail VSS cparasitic c=13f $ tail joining the five source groups, about 100 um

* Drive the steering switches
* Each switch and its idle partner are driven through two gates from the true and
* complement inputs, so their edges cross near mid-supply and the tail never floats.
XMNupn1 up_n UP upn_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the UP path
XMNupn2 upn_stack en_int VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the UP path
XMPupn1 up_n UP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the UP path
XMPupn2 up_n en_int VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the UP path
XMNupg up_gate up_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the 4u sink switch
XMPupg up_gate up_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the 4u sink switch
XMNupi1 up_idle_n UPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR stage of the idle path
XMNupi2 up_idle_n en_int_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR stage of the idle path
XMPupi1 upi_stack UPB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NOR stage of the idle path
XMPupi2 up_idle_n en_int_b upi_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NOR stage of the idle path
XMNupig up_idle_gate up_idle_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the 4u idle switch
XMPupig up_idle_gate up_idle_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the 4u idle switch
XMNdnn1 down_n DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR stage of the DN path
XMNdnn2 down_n en_int_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR stage of the DN path
XMPdnn1 dnn_stack DNB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NOR stage of the DN path
XMPdnn2 down_n en_int_b dnn_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NOR stage of the DN path
XMNdng down_gate down_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the 13u source switch
XMPdng down_gate down_n VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the 13u source switch
XMNdni1 down_idle_n DN dni_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the idle path
XMNdni2 dni_stack en_int VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the idle path
XMPdni1 down_idle_n DN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the idle path
XMPdni2 down_idle_n en_int VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND stage of the idle path
XMNdnig down_idle_gate down_idle_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the 13u idle switch
XMPdnig down_idle_gate down_idle_n VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the 13u idle switch

* Steer the tail currents
XMNup VOUT up_gate sink_tail VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ under 40 mV drop at 100 uA and VOUT = 0.3 V
XMNupidle idle up_idle_gate sink_tail VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ copy of the UP switch
XMPdown VOUT down_gate source_tail source_tail sg13_lv_pmos w=13u l=0.13u as=3.77p ad=3.77p ps=26.58u pd=26.58u $ under 40 mV drop at 100 uA and VDD - 0.3 V
XMPdownidle idle down_idle_gate source_tail source_tail sg13_lv_pmos w=13u l=0.13u as=3.77p ad=3.77p ps=26.58u pd=26.58u $ copy of the DN switch
XCWout VOUT VSS cparasitic c=20f $ output route to the filter, about 150 um

* Follow VOUT, NMOS input half
* Two follower halves share the idle node so that together they cover 0.3 V to VDD - 0.3 V.
XMNtail n_common nbias VSS VSS sg13_lv_nmos w=16u l=4u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u $ eight sink units, 50 uA
XMNinput n_mirror VOUT n_common VSS sg13_lv_nmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ wide pair in weak inversion for headroom
XMNfeedback idle idle n_common VSS sg13_lv_nmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ matches MNinput
XMPload n_mirror n_mirror VDD VDD sg13_lv_pmos w=16u l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ mirror load
XMPloadout idle n_mirror VDD VDD sg13_lv_pmos w=16u l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ matches MPload

* Follow VOUT, PMOS input half
XMPtail p_common pbias VDD VDD sg13_lv_pmos w=48u l=2u ng=8 as=13.92p ad=13.92p ps=100.64u pd=100.64u $ eight source units, 50 uA
XMPinput p_mirror VOUT p_common p_common sg13_lv_pmos w=20u l=1u as=5.8p ad=5.8p ps=40.58u pd=40.58u $ own well, no body effect near VDD
XMPfeedback idle idle p_common p_common sg13_lv_pmos w=20u l=1u as=5.8p ad=5.8p ps=40.58u pd=40.58u $ matches MPinput
XMNload p_mirror p_mirror VSS VSS sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ mirror load
XMNloadout idle p_mirror VSS VSS sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ matches MNload
XCidle idle VSS cap_cmim w=25.8u l=25.8u $ 1 pF holds the idle node through a one-sided pulse
XCWidle idle VSS cparasitic c=10f $ idle node between switches and replica, about 80 um

* Delay the preset in two steps
* The output switch opens on PRESET itself, the taps one step later and the string a step after
* that, so nothing on the string side moves while VOUT is still connected. Preset starts in the
* reverse order.
XMNdelay1 delay_1 PRESET VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long gates for about 0.5 ns
XMPdelay1 delay_1 PRESET VDD VDD sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long gates for about 0.5 ns
XMNdelay2 tap_on delay_1 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long gates for about 0.5 ns
XMPdelay2 tap_on delay_1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long gates for about 0.5 ns
XMNdelay3 delay_3 tap_on VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long gates for about 0.5 ns
XMPdelay3 delay_3 tap_on VDD VDD sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long gates for about 0.5 ns
XMNdelay4 preset_late delay_3 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long gates for about 0.5 ns
XMPdelay4 preset_late delay_3 VDD VDD sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long gates for about 0.5 ns
XMNtapoff tap_off tap_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPtapoff tap_off tap_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic
XCWtapon tap_on VSS cparasitic c=5f $ line to three tap gates and the park switch, about 40 um

* Decode the preset level
XMNpsel0 psel0_b PSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPpsel0 psel0_b PSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic
XMNpsel1 psel1_b PSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPpsel1 psel1_b PSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic
XMNsellow1 select_low PSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ PSEL = 01
XMNsellow2 select_low psel0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ PSEL = 01
XMPsellow1 sellow_stack PSEL1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ PSEL = 01
XMPsellow2 select_low psel0_b sellow_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ PSEL = 01
XMNselhigh1 select_high psel1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ PSEL = 10
XMNselhigh2 select_high PSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ PSEL = 10
XMPselhigh1 selhigh_stack psel1_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ PSEL = 10
XMPselhigh2 select_high PSEL0 selhigh_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ PSEL = 10
XMNselmid1 select_mid select_low VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 00, and 11 as a fallback
XMNselmid2 select_mid select_high VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 00, and 11 as a fallback
XMPselmid1 selmid_stack select_low VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 00, and 11 as a fallback
XMPselmid2 select_mid select_high selmid_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 00, and 11 as a fallback
XMNtaplowb1 tap_low_b select_low taplow_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMNtaplowb2 taplow_stack tap_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMPtaplowb1 tap_low_b select_low VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMPtaplowb2 tap_low_b tap_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMNtaplowgate tap_low tap_low_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPtaplowgate tap_low tap_low_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic
XMNtaphighb1 tap_high_b select_high taphigh_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMNtaphighb2 taphigh_stack tap_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMPtaphighb1 tap_high_b select_high VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMPtaphighb2 tap_high_b tap_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMNtaphighgate tap_high tap_high_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPtaphighgate tap_high tap_high_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic
XMNtapmidb1 tap_mid_b select_mid tapmid_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMNtapmidb2 tapmid_stack tap_on VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMPtapmidb1 tap_mid_b select_mid VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMPtapmidb2 tap_mid_b tap_on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND with tap_on
XMNtapmidgate tap_mid tap_mid_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum logic
XMPtapmidgate tap_mid tap_mid_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum logic

* Gate the output switch and the string
XMNswitchb1 switch_on_b PRESET switchb_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND, opens the output switch first
XMNswitchb2 switchb_stack preset_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NAND, opens the output switch first
XMPswitchb1 switch_on_b PRESET VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NAND, opens the output switch first
XMPswitchb2 switch_on_b preset_late VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NAND, opens the output switch first
XMNswitch switch_on switch_on_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate behind switch_on_b
XMPswitch switch_on switch_on_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one gate behind switch_on_b
XCWswitch switch_on VSS cparasitic c=3f $ gate line, about 20 um
XCWswitchb switch_on_b VSS cparasitic c=3f $ gate line, about 20 um
XMNstringoff1 string_off PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR, stops the string last
XMNstringoff2 string_off preset_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR, stops the string last
XMPstringoff1 stringoff_stack PRESET VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NOR, stops the string last
XMPstringoff2 string_off preset_late stringoff_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ NOR, stops the string last
XMNstringon string_on string_off VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the footer
XMPstringon string_on string_off VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the footer
XMNheadergate header_gate string_on VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the 160u header
XMPheadergate header_gate string_on VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the 160u header
XCWheader header_gate VSS cparasitic c=7f $ gate line along the header fingers, about 50 um

* Divide VDD during preset only
XMPheader divider_top header_gate VDD VDD sg13_lv_pmos w=160u l=0.13u ng=8 as=46.4p ad=46.4p ps=324.64u pd=324.64u $ about 30 Ohm, matches the footer so the midpoint holds
XRdiv8 divider_top divider_7 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv7 divider_7 divider_6 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv6 divider_6 tap_5_8 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv5 tap_5_8 tap_1_2 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv4 tap_1_2 tap_3_8 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv3 tap_3_8 divider_2 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv2 divider_2 divider_1 VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XRdiv1 divider_1 divider_bottom VSS rppd w=2u l=4.372u b=0 $ 600 Ohm segments keep the source near 1.2 kOhm
XMNfooter divider_bottom string_on VSS VSS sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u $ about 30 Ohm, so the string loses under 2%

* Connect the tap through a T-switch
* The middle node is tied to the idle node outside preset, so the switch next to VOUT
* sees almost no voltage and its leakage stays in the pA range at 125 C.
XMNtaplow tap_3_8 tap_low preset_mid VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ about 250 Ohm at mid-supply
XMPtaplow tap_3_8 tap_low_b preset_mid VDD sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ about 250 Ohm at mid-supply
XMNtapmid tap_1_2 tap_mid preset_mid VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ about 250 Ohm at mid-supply
XMPtapmid tap_1_2 tap_mid_b preset_mid VDD sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ about 250 Ohm at mid-supply
XMNtaphigh tap_5_8 tap_high preset_mid VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ about 250 Ohm at mid-supply
XMPtaphigh tap_5_8 tap_high_b preset_mid VDD sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ about 250 Ohm at mid-supply
XMNpresetout preset_mid switch_on VOUT VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 0.7 kOhm at mid-supply, 2.9 kOhm at slow and -40 C, beside 12.6 kOhm of R1
XMPpresetout preset_mid switch_on_b VOUT preset_mid sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 0.7 kOhm at mid-supply, 2.9 kOhm at slow and -40 C, beside 12.6 kOhm of R1

* Take back the switch charge on the VOUT side
* Each dummy is half its switch, shorted to VOUT and driven in antiphase, so it absorbs the half
* of the channel charge and the overlap charge that the switch leaves on VOUT. The PMOS dummy
* shares the switch's well at preset_mid.
XMNpresetdummy VOUT switch_on_b VOUT VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half of MNpresetout
XMPpresetdummy VOUT switch_on VOUT preset_mid sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half of MPpresetout

* Park the middle node on the idle node
XMNpresetpark preset_mid tap_off idle VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ carries leakage only
XMPpresetpark preset_mid tap_on idle VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ carries leakage only

.ends charge_pump
