* Band-setting regulator

.subckt regulator VDD VSS EN B0 B1 B2 B3 B4 IREF VREG

* Junction areas follow as = ad = w*0.29u and ps = pd = 2*(w + ng*0.29u), with w the total width.

* buffer the enable
XMENN en_bar EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small input load
XMENP en_bar EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ balanced edge
XMEBN en_on en_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives footer and pull-ups
XMEBP en_on en_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge

* buffer the code lines
XMC0N b0_bar B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate load on the code line
XMC0P b0_bar B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMD0N b0_on b0_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives half the gates of one tree level
XMD0P b0_on b0_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMC1N b1_bar B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate load on the code line
XMC1P b1_bar B1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMD1N b1_on b1_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives half the gates of one tree level
XMD1P b1_on b1_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMC2N b2_bar B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate load on the code line
XMC2P b2_bar B2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMD2N b2_on b2_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives half the gates of one tree level
XMD2P b2_on b2_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMC3N b3_bar B3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate load on the code line
XMC3P b3_bar B3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMD3N b3_on b3_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives half the gates of one tree level
XMD3P b3_on b3_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMC4N b4_bar B4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate load on the code line
XMC4P b4_bar B4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge
XMD4N b4_on b4_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives half the gates of one tree level
XMD4P b4_on b4_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edge

* run the bandgap current down 32 taps
* The tap is IREF_STRING times rppd, and the bandgap makes that current from its own rppd, so each tap is a
* fixed fraction of the bandgap voltage and does not follow VDD.
* XRBOT is 0.22 percent and every step 0.43 percent longer than the 0.254 V tap at 12.5 uA needs. XRIN's 16 kOhm
* takes 0.8 percent of the bandgap's string current through its source's drain conductance, and the longer string
* centres VREG between the slow and fast corners.
XMFOOT string_foot en_on VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u $ about 30 ohm, under 0.4 mV drop at the string current
XRBOT string_foot tap0 VSS rppd w=8u l=624.8460u b=0 $ code 0 near 0.254 V, so VREG near 0.508 V
XRS0 tap0 tap1 VSS rppd w=8u l=13.4042u b=0 $ 2.18 percent geometric step, 8u wide so contact drift stays small
XRS1 tap1 tap2 VSS rppd w=8u l=13.7023u b=0 $ 2.18 percent step
XRS2 tap2 tap3 VSS rppd w=8u l=14.0070u b=0 $ 2.18 percent step
XRS3 tap3 tap4 VSS rppd w=8u l=14.3182u b=0 $ 2.18 percent step
XRS4 tap4 tap5 VSS rppd w=8u l=14.6363u b=0 $ 2.18 percent step
XRS5 tap5 tap6 VSS rppd w=8u l=14.9613u b=0 $ 2.18 percent step
XRS6 tap6 tap7 VSS rppd w=8u l=15.2934u b=0 $ 2.18 percent step
XRS7 tap7 tap8 VSS rppd w=8u l=15.6327u b=0 $ 2.18 percent step
XRS8 tap8 tap9 VSS rppd w=8u l=15.9794u b=0 $ 2.18 percent step
XRS9 tap9 tap10 VSS rppd w=8u l=16.3337u b=0 $ 2.18 percent step
XRS10 tap10 tap11 VSS rppd w=8u l=16.6958u b=0 $ 2.18 percent step
XRS11 tap11 tap12 VSS rppd w=8u l=17.0657u b=0 $ 2.18 percent step
XRS12 tap12 tap13 VSS rppd w=8u l=17.4437u b=0 $ 2.18 percent step
XRS13 tap13 tap14 VSS rppd w=8u l=17.8298u b=0 $ 2.18 percent step
XRS14 tap14 tap15 VSS rppd w=8u l=18.2244u b=0 $ 2.18 percent step
XRS15 tap15 tap16 VSS rppd w=8u l=18.6278u b=0 $ 2.18 percent step
XRS16 tap16 tap17 VSS rppd w=8u l=19.0397u b=0 $ 2.18 percent step
XRS17 tap17 tap18 VSS rppd w=8u l=19.4607u b=0 $ 2.18 percent step
XRS18 tap18 tap19 VSS rppd w=8u l=19.8909u b=0 $ 2.18 percent step
XRS19 tap19 tap20 VSS rppd w=8u l=20.3304u b=0 $ 2.18 percent step
XRS20 tap20 tap21 VSS rppd w=8u l=20.7796u b=0 $ 2.18 percent step
XRS21 tap21 tap22 VSS rppd w=8u l=21.2385u b=0 $ 2.18 percent step
XRS22 tap22 tap23 VSS rppd w=8u l=21.7074u b=0 $ 2.18 percent step
XRS23 tap23 tap24 VSS rppd w=8u l=22.1866u b=0 $ 2.18 percent step
XRS24 tap24 tap25 VSS rppd w=8u l=22.6763u b=0 $ 2.18 percent step
XRS25 tap25 tap26 VSS rppd w=8u l=23.1765u b=0 $ 2.18 percent step
XRS26 tap26 tap27 VSS rppd w=8u l=23.6877u b=0 $ 2.18 percent step
XRS27 tap27 tap28 VSS rppd w=8u l=24.2101u b=0 $ 2.18 percent step
XRS28 tap28 tap29 VSS rppd w=8u l=24.7437u b=0 $ 2.18 percent step
XRS29 tap29 tap30 VSS rppd w=8u l=25.2891u b=0 $ 2.18 percent step
XRS30 tap30 tap31 VSS rppd w=8u l=25.8464u b=0 $ 2.18 percent step

* filter the bandgap's current noise
* The bandgap's own noise reaches every tap as current noise times the string. These capacitors shunt it above
* 57 kHz. The tap tree's charge at each band step comes through the string from these capacitors, so VREG then
* recovers with this 2.8 us filter, and the logic's 8 us band wait and 10 us start wait cover it.
XCS0 IREF VSS cap_cmim w=75u l=75u $ with XRIN and the string, 50 pF on 55.6 kOhm
XCS1 IREF VSS cap_cmim w=75u l=75u $ one of six units
XCS2 IREF VSS cap_cmim w=75u l=75u $ one of six units
XCS3 IREF VSS cap_cmim w=75u l=75u $ one of six units
XCS4 IREF VSS cap_cmim w=75u l=75u $ one of six units
XCS5 IREF VSS cap_cmim w=75u l=75u $ one of six units
XRIN IREF tap31 VSS rppd w=1u l=62u b=0 $ 16 kOhm lowers the corner for the same capacitance, and leaves the bandgap's source 0.44 V at 1.14 V

* select one tap
XMT0_0_0N tap0 b0_bar mux1_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ low series resistance, its noise adds to the string's
XMT0_0_0P tap0 b0_on mux1_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_0_1N tap1 b0_on mux1_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_0_1P tap1 b0_bar mux1_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_1_0N tap2 b0_bar mux1_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_1_0P tap2 b0_on mux1_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_1_1N tap3 b0_on mux1_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_1_1P tap3 b0_bar mux1_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_2_0N tap4 b0_bar mux1_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_2_0P tap4 b0_on mux1_2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_2_1N tap5 b0_on mux1_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_2_1P tap5 b0_bar mux1_2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_3_0N tap6 b0_bar mux1_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_3_0P tap6 b0_on mux1_3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_3_1N tap7 b0_on mux1_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_3_1P tap7 b0_bar mux1_3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_4_0N tap8 b0_bar mux1_4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_4_0P tap8 b0_on mux1_4 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_4_1N tap9 b0_on mux1_4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_4_1P tap9 b0_bar mux1_4 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_5_0N tap10 b0_bar mux1_5 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_5_0P tap10 b0_on mux1_5 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_5_1N tap11 b0_on mux1_5 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_5_1P tap11 b0_bar mux1_5 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_6_0N tap12 b0_bar mux1_6 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_6_0P tap12 b0_on mux1_6 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_6_1N tap13 b0_on mux1_6 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_6_1P tap13 b0_bar mux1_6 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_7_0N tap14 b0_bar mux1_7 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_7_0P tap14 b0_on mux1_7 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_7_1N tap15 b0_on mux1_7 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_7_1P tap15 b0_bar mux1_7 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_8_0N tap16 b0_bar mux1_8 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_8_0P tap16 b0_on mux1_8 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_8_1N tap17 b0_on mux1_8 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_8_1P tap17 b0_bar mux1_8 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_9_0N tap18 b0_bar mux1_9 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_9_0P tap18 b0_on mux1_9 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_9_1N tap19 b0_on mux1_9 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_9_1P tap19 b0_bar mux1_9 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_10_0N tap20 b0_bar mux1_10 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_10_0P tap20 b0_on mux1_10 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_10_1N tap21 b0_on mux1_10 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_10_1P tap21 b0_bar mux1_10 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_11_0N tap22 b0_bar mux1_11 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_11_0P tap22 b0_on mux1_11 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_11_1N tap23 b0_on mux1_11 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_11_1P tap23 b0_bar mux1_11 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_12_0N tap24 b0_bar mux1_12 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_12_0P tap24 b0_on mux1_12 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_12_1N tap25 b0_on mux1_12 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_12_1P tap25 b0_bar mux1_12 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_13_0N tap26 b0_bar mux1_13 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_13_0P tap26 b0_on mux1_13 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_13_1N tap27 b0_on mux1_13 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_13_1P tap27 b0_bar mux1_13 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_14_0N tap28 b0_bar mux1_14 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_14_0P tap28 b0_on mux1_14 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_14_1N tap29 b0_on mux1_14 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_14_1P tap29 b0_bar mux1_14 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_15_0N tap30 b0_bar mux1_15 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_15_0P tap30 b0_on mux1_15 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT0_15_1N tap31 b0_on mux1_15 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT0_15_1P tap31 b0_bar mux1_15 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_0_0N mux1_0 b1_bar mux2_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_0_0P mux1_0 b1_on mux2_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_0_1N mux1_1 b1_on mux2_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_0_1P mux1_1 b1_bar mux2_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_1_0N mux1_2 b1_bar mux2_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_1_0P mux1_2 b1_on mux2_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_1_1N mux1_3 b1_on mux2_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_1_1P mux1_3 b1_bar mux2_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_2_0N mux1_4 b1_bar mux2_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_2_0P mux1_4 b1_on mux2_2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_2_1N mux1_5 b1_on mux2_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_2_1P mux1_5 b1_bar mux2_2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_3_0N mux1_6 b1_bar mux2_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_3_0P mux1_6 b1_on mux2_3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_3_1N mux1_7 b1_on mux2_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_3_1P mux1_7 b1_bar mux2_3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_4_0N mux1_8 b1_bar mux2_4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_4_0P mux1_8 b1_on mux2_4 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_4_1N mux1_9 b1_on mux2_4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_4_1P mux1_9 b1_bar mux2_4 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_5_0N mux1_10 b1_bar mux2_5 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_5_0P mux1_10 b1_on mux2_5 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_5_1N mux1_11 b1_on mux2_5 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_5_1P mux1_11 b1_bar mux2_5 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_6_0N mux1_12 b1_bar mux2_6 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_6_0P mux1_12 b1_on mux2_6 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_6_1N mux1_13 b1_on mux2_6 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_6_1P mux1_13 b1_bar mux2_6 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_7_0N mux1_14 b1_bar mux2_7 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_7_0P mux1_14 b1_on mux2_7 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT1_7_1N mux1_15 b1_on mux2_7 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT1_7_1P mux1_15 b1_bar mux2_7 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_0_0N mux2_0 b2_bar mux3_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_0_0P mux2_0 b2_on mux3_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_0_1N mux2_1 b2_on mux3_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_0_1P mux2_1 b2_bar mux3_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_1_0N mux2_2 b2_bar mux3_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_1_0P mux2_2 b2_on mux3_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_1_1N mux2_3 b2_on mux3_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_1_1P mux2_3 b2_bar mux3_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_2_0N mux2_4 b2_bar mux3_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_2_0P mux2_4 b2_on mux3_2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_2_1N mux2_5 b2_on mux3_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_2_1P mux2_5 b2_bar mux3_2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_3_0N mux2_6 b2_bar mux3_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_3_0P mux2_6 b2_on mux3_3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT2_3_1N mux2_7 b2_on mux3_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT2_3_1P mux2_7 b2_bar mux3_3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT3_0_0N mux3_0 b3_bar mux4_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT3_0_0P mux3_0 b3_on mux4_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT3_0_1N mux3_1 b3_on mux4_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT3_0_1P mux3_1 b3_bar mux4_0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT3_1_0N mux3_2 b3_bar mux4_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT3_1_0P mux3_2 b3_on mux4_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT3_1_1N mux3_3 b3_on mux4_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT3_1_1P mux3_3 b3_bar mux4_1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT4_0_0N mux4_0 b4_bar tap_select VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT4_0_0P mux4_0 b4_on tap_select VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XMT4_0_1N mux4_1 b4_on tap_select VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tree switch, low resistance
XMT4_0_1P mux4_1 b4_bar tap_select VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the n width for the top taps
XCWT tap_select VSS cparasitic c=50f $ tree output route

* filter the tap
XRF tap_select reference VSS rppd w=0.5u l=9.571u b=0 $ filter resistance, kept low for noise
XCF0 reference VSS cap_cmim w=75u l=75u $ with the tap's own 20 to 40 kOhm sets 0.2 to 0.4 us

* divide the output by two
XRDFT VREG feedback_half VSS rhigh w=0.5u l=77.2u b=0 $ about 250 kOhm, so the divider settles in about 6 us after enable and the pair's gate charge leaves no slow creep
XRDFB feedback_half VSS VSS rhigh w=0.5u l=77.2u b=0 $ equal to the top half
XCDFT0 VREG feedback_half cap_cmim w=75u l=75u $ shunts the divider noise
XCDFT1 VREG feedback_half cap_cmim w=75u l=75u $ one of three units
XCDFT2 VREG feedback_half cap_cmim w=75u l=75u $ one of three units
XCDFB0 feedback_half VSS cap_cmim w=75u l=75u $ equal to the top half
XCDFB1 feedback_half VSS cap_cmim w=75u l=75u $ one of three units
XCDFB2 feedback_half VSS cap_cmim w=75u l=75u $ one of three units

* bias the amplifier and its cascodes
XMBIAS bias bias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ reference for the tail
XRBIAS bias bias_foot VSS rhigh w=0.5u l=43.14u b=0 $ about 3 uA
XMBIASEN bias_foot en_on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch, small drop
XMNBIAS ncascode bias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copies the bias
XMNCASC ncascode ncascode nstack VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ quarter replica of the n cascode
XMNSTACK nstack nstack VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ quarter replica of a load, so the sinks see the load drain voltage
XMPBIAS pcascode nstack VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ copies the stack current
XMPCASB pcascode pcascode VDD VDD sg13_lv_pmos w=1u l=1.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ narrow diode holds the p mirror about 0.2 V from the supply
XMBIASOFF bias en_on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the tail off when disabled

* compare reference and feedback
XMTAIL tail bias VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=18.56p ad=18.56p ps=137.28u pd=137.28u $ 32 times the bias, about 120 uA at typical, so the pair's thermal noise is low
XMINR left reference tail tail sg13_lv_pmos w=128u l=2u ng=16 as=37.12p ad=37.12p ps=265.28u pd=265.28u $ moderate inversion for gm, large area for flicker, small gate capacitance on the divider
XMINF right feedback_half tail tail sg13_lv_pmos w=128u l=2u ng=16 as=37.12p ad=37.12p ps=265.28u pd=265.28u $ matches the reference side
XMLL left left VSS VSS sg13_lv_nmos w=128u l=4u ng=32 as=37.12p ad=37.12p ps=274.56u pd=274.56u $ low gate voltage keeps the pair saturated
XMLR right right VSS VSS sg13_lv_nmos w=128u l=4u ng=32 as=37.12p ad=37.12p ps=274.56u pd=274.56u $ matches the left load
XMML sink_left left VSS VSS sg13_lv_nmos w=128u l=4u ng=32 as=37.12p ad=37.12p ps=274.56u pd=274.56u $ unity copy of the left side
XMMLC mirror ncascode sink_left VSS sg13_lv_nmos w=64u l=0.5u ng=8 as=18.56p ad=18.56p ps=132.64u pd=132.64u $ matches the output cascode
XMMR sink right VSS VSS sg13_lv_nmos w=128u l=4u ng=32 as=37.12p ad=37.12p ps=274.56u pd=274.56u $ unity copy of the right side
XMMRC gate ncascode sink VSS sg13_lv_nmos w=64u l=0.5u ng=8 as=18.56p ad=18.56p ps=132.64u pd=132.64u $ cascode raises the output resistance
XMPD mirror_top mirror VDD VDD sg13_lv_pmos w=128u l=4u ng=32 as=37.12p ad=37.12p ps=274.56u pd=274.56u $ long for low noise
XMPDC mirror pcascode mirror_top VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=18.56p ad=18.56p ps=132.64u pd=132.64u $ gives the diode side the same drain voltage as the output side
XMPO source mirror VDD VDD sg13_lv_pmos w=128u l=4u ng=32 as=37.12p ad=37.12p ps=274.56u pd=274.56u $ matches the diode
XMPOC gate pcascode source VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=18.56p ad=18.56p ps=132.64u pd=132.64u $ cascode raises the output resistance
XCWG gate VSS cparasitic c=30f $ route to the pass gate

* compensate the loop
XCM0 gate VREG cap_cmim w=75u l=75u $ Miller capacitance sets the loop bandwidth near 1 MHz, scaled with the amplifier's gm
XCM1 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM2 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM3 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM4 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM5 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM6 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM7 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM8 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM9 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM10 gate VREG cap_cmim w=75u l=75u $ one of twelve units
XCM11 gate VREG cap_cmim w=75u l=75u $ one of twelve units

* drive the output
XMPASS VREG gate VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80 as=116p ad=116p ps=846.4u pd=846.4u $ 6 mA with 0.15 V headroom at the slow corner
XMGOFF gate en_on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ turns the pass device off when disabled
XMVOFF VREG en_bar VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ small pull-down, VREG only has to reach ground while disabled
XRMIN VREG VSS VSS rppd w=4u l=38u b=0 $ 2.5 kOhm keeps 0.2 mA in the pass device at code 0, above its hot fast leak, and 4u carries 0.4 mA at code 31
XCO0 VREG VSS cap_cmim w=75u l=75u $ output decoupling, takes the ring current pulses
XCO1 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO2 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO3 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO4 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO5 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO6 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO7 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO8 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO9 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO10 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCO11 VREG VSS cap_cmim w=75u l=75u $ one of twelve units
XCWV VREG VSS cparasitic c=200f $ supply route to both ring cores

.ends regulator
