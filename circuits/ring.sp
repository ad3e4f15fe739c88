* Dual-core coupled ring oscillator

* The architecture follows "An 8-phase Dual-core Coupled Ring Oscillator with
* R-C Hybrid Tuning Technique Achieving 164.1dBc/Hz FoM at 1MHz Offset in 55nm
* FDSOI" (Duan et al.). Section II.A gives the diode-ring coupler, section II.B
* the choice of two stages, section III the delay cell, the RTN and the CTN.
*
* Junctions use as = ad = w*0.29u and ps = pd = 2*(w+0.29u), one finger each.
*
* Wire loads come from a floorplan sketch with the two cores side by side in
* about 20 x 20 um and the coupler between them. Each phase net is taken as
* 20 um inside its core, 10 um to its two coupler devices and 40 um to its two
* buffer inputs, 70 um of Metal2 and Metal3 over substrate at 0.12 fF/um, so
* 8.4 fF. VCTRL reaches sixteen gates over about 80 um, so 10 fF.

.subckt ring VREG VSS VCTRL N0 N1 N2 N3 N4 N5 N6 N7

* core A, phases 0, 90, 180 and 270 degrees
XA1 VREG VSS VCTRL N0 N4 N2 N6 ring_stage
XA2 VREG VSS VCTRL N6 N2 N0 N4 ring_stage

* core B, phases 45, 135, 225 and 315 degrees
XB1 VREG VSS VCTRL N1 N5 N3 N7 ring_stage
XB2 VREG VSS VCTRL N7 N3 N1 N5 ring_stage

* diode-ring coupler
* Gate and drain sit on Nk and the source on Nk+1. With this direction the
* ring settles with core B 45 degrees after core A from every simulated start.
XK0 N0 N0 N1 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; brings core B to 45 degrees within about 50 cycles at VREG 0.5 V
XK1 N1 N1 N2 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0
XK2 N2 N2 N3 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0
XK3 N3 N3 N4 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0
XK4 N4 N4 N5 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0
XK5 N5 N5 N6 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0
XK6 N6 N6 N7 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0
XK7 N7 N7 N0 VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; same as XK0

* control wire
XWC VCTRL VSS cparasitic c=10f ; 80 um to sixteen gates
.ends ring

* Differential stage, INP drives OUTN and INN drives OUTP
.subckt ring_stage VREG VSS VCTRL INP INN OUTP OUTN

* NMOS drivers
XD1 OUTN INP VSS VSS sg13_lv_nmos w=12u l=0.26u as=3.48p ad=3.48p ps=24.58u pd=24.58u ; 2x Lmin for flicker, W for 700 MHz at the slow corner
XD2 OUTP INN VSS VSS sg13_lv_nmos w=12u l=0.26u as=3.48p ad=3.48p ps=24.58u pd=24.58u ; same as XD1

* PMOS latch
* The latch is kept weaker than the drivers at full gate drive so that the
* drivers can always flip it (the zero-frequency latch-up of section III).
XL1 OUTN OUTP VREG VREG sg13_lv_pmos w=18u l=0.26u as=5.22p ad=5.22p ps=36.58u pd=36.58u ; 1.5x driver width, still weaker than the drivers at full gate drive
XL2 OUTP OUTN VREG VREG sg13_lv_pmos w=18u l=0.26u as=5.22p ad=5.22p ps=36.58u pd=36.58u ; same as XL1

* tuning networks
XTP OUTP VREG VSS VCTRL ring_tuning
XTN OUTN VREG VSS VCTRL ring_tuning
.ends ring_stage

* RTN and CTN on one phase node
.subckt ring_tuning OUT VREG VSS VCTRL

* RTN
XR1 VREG S VSS rppd w=0.5u l=2u b=0 ; about 1.2 kOhm of source degeneration for a linear turn-off
XM1 D VCTRL S VREG sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; Lmin to keep VCTRL load low, R2 isolates its noise
XR3 S D VSS rppd w=0.5u l=100u b=0 ; about 51 kOhm, residual pull-up with the PMOS off
XR2 D OUT VSS rppd w=0.5u l=2u b=0 ; about 1.2 kOhm between the PMOS drain and the node

* CTN, capacitor grounded
XM2 OUT VCTRL C VSS sg13_lv_nmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; wide enough to switch the cap without a lossy onset
XC1 C VSS cap_cmim w=5u l=5u ; 38 fF, sets Kvco near -0.4 f per volt at mid-window

* phase wire
XWN OUT VSS cparasitic c=8.4f ; 70 um at 0.12 fF/um
.ends ring_tuning
