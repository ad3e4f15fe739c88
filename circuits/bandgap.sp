* Current-mode bandgap reference

.subckt bandgap VDD VSS EN IREF_STRING IREF_PUMP VBG

* Junction areas follow as = ad = w*0.29u and ps = pd = 2*(w + ng*0.29u), with w the total width.
* Wire loads are estimated at 0.13 fF/um of Metal2 over substrate.

* buffer the enable
XMENN en_bar EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small input load
XMENP en_bar EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ balanced edge
XMEBN en_on en_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the gate pull-up
XMEBP en_on en_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ balanced edge

* source the core currents
XMP1 node_a gate VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ long for output resistance, 0.36 V of drain headroom at ss 1.14 V -40 C
XMP2 node_b gate VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ matches XMP1
XMP3 VBG gate VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ matches XMP1

* generate the base-emitter voltages
XQ1 node_a node_a VSS VSS npn13G2 Nx=1 $ unit emitter 0.07u by 0.9u
XQ2 emitter_b emitter_b VSS VSS npn13G2 Nx=8 $ eight emitters give VT ln 8 across XR1
XR1 node_b emitter_b VSS rppd w=1u l=130.0u b=0 $ about 34 kOhm, PTAT current
XR2A node_a tap_a VSS rppd w=1u l=208.7u b=0 $ with XR2AL 181 kOhm, whose ratio to XR1 sets the temperature coefficient
XR2AL tap_a VSS VSS rppd w=1u l=486.9u b=0 $ tap at 0.7 of the base-emitter voltage
XR2B node_b tap_b VSS rppd w=1u l=208.7u b=0 $ equal to XR2A
XR2BL tap_b VSS VSS rppd w=1u l=486.9u b=0 $ equal to XR2AL

* hold the two inputs equal
* The amplifier compares taps at 0.7 of node_a and node_b, because at ss -40 C the full
* base-emitter voltage leaves the input pair in triode.
* XMIB is wider than XMIA on purpose. With the taps equal and both transistors off, the output
* then pulls the source gates low, so the loop cannot rest there. The offset (16 to 24 mV at
* node_b) is part of the PTAT voltage across XR1, which was sized with it.
XMIA amp_left tap_b amp_tail VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=17.16u pd=17.16u $ weak inversion, tail about 0.2 V at ss -40 C
XMIB gate tap_a amp_tail VSS sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u $ 1.25 times XMIA
XMLA amp_left amp_left VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ core current density, so the balanced output sits at the source gate voltage
XMLB gate amp_left VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches XMLA
XMTAIL amp_tail tail_bias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copies the bias diode
XMBP tail_bias gate VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half a core branch biases the tail
XMBN tail_bias tail_bias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail reference diode
XCG gate VDD cap_cmim w=25u l=25u $ dominant pole, and it holds the source gates to the supply at high frequency
XCWG gate VSS cparasitic c=15f $ gate route, about 120 um

* start the core
* A weak pull-up holds the start device on until node_a passes about a threshold voltage.
* While the core runs, the pull-up's 0.2 to 0.5 uA flows on through XMSS.
XMSU start en_bar VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long weak pull-up
XMSS start node_a VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ senses the base-emitter voltage
XMST gate start VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ pulls the source gates low from the zero state
XMSD start en_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ keeps start-up off while disabled

* disable
XMGOFF gate en_on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ turns every source off

* form the output voltage
XR3 VBG VSS VSS rppd w=1u l=375.0u b=0 $ about 98 kOhm, 0.6 V at 6.25 uA
XCVBG VBG VSS cap_cmim w=20u l=20u $ filters the output above a few MHz
XCWV VBG VSS cparasitic c=10f $ output route

* copy the current to the outputs
XMSTR IREF_STRING gate VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ two core branches, 12.5 uA for the string
XMPMP IREF_PUMP gate VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u $ four core branches, 25 uA for the pump reference
XCWS IREF_STRING VSS cparasitic c=20f $ route to the string
XCWP IREF_PUMP VSS cparasitic c=20f $ route to the pump

.ends bandgap
