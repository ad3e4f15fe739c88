* Dual-core coupled ring oscillator

* The architecture follows "An 8-phase Dual-core Coupled Ring Oscillator with
* R-C Hybrid Tuning Technique Achieving 164.1dBc/Hz FoM at 1MHz Offset in 55nm
* FDSOI" (Duan et al.). Section II.A gives the diode-ring coupler, section II.B
* the choice of two stages, section III the delay cell, the RTN and the CTN.
*
* Devices follow layout/ring.py finger by finger. Junctions are those of the
* kit's PCells, 0.34 um of diffusion on an outer strip and 0.38 um on a shared
* one, so a wide device with even ng has its sources on the outer strips.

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
XK0 N0 N0 N1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; brings core B to 45 degrees within about 50 cycles at VREG 0.5 V
XK1 N1 N1 N2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
XK2 N2 N2 N3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
XK3 N3 N3 N4 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
XK4 N4 N4 N5 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
XK5 N5 N5 N6 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
XK6 N6 N6 N7 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
XK7 N7 N7 N0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same as XK0
.ends ring

* Differential stage, INP drives OUTN and INN drives OUTP
.subckt ring_stage VREG VSS VCTRL INP INN OUTP OUTN

* NMOS drivers
XD1 OUTN INP VSS VSS sg13_lv_nmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 2x Lmin for flicker, W for 700 MHz at the slow corner
XD2 OUTP INN VSS VSS sg13_lv_nmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; same as XD1

* PMOS latch
* The latch is kept weaker than the drivers at full gate drive so that the
* drivers can always flip it (the zero-frequency latch-up of section III).
XL1 OUTN OUTP VREG VREG sg13_lv_pmos w=18u l=0.26u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; 1.5x driver width, still weaker than the drivers at full gate drive
XL2 OUTP OUTN VREG VREG sg13_lv_pmos w=18u l=0.26u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; same as XL1

* tuning networks
XTP OUTP VREG VSS VCTRL ring_tuning
XTN OUTN VREG VSS VCTRL ring_tuning
.ends ring_stage

* RTN and CTN on one phase node
.subckt ring_tuning OUT VREG VSS VCTRL

* RTN
XR1 VREG S VSS rppd w=0.5u l=2u b=0 ; about 1.2 kOhm of source degeneration for a linear turn-off
XM1 D VCTRL S VREG sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; Lmin to keep VCTRL load low, R2 isolates its noise

* R3 in eight series pieces of 12.5 um, about 52 kOhm in all: the residual pull-up with the PMOS off
XR3A S R3A VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3B R3A R3B VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3C R3B R3C VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3D R3C R3D VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3E R3D R3E VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3F R3E R3F VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3G R3F R3G VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR3H R3G D VSS rppd w=0.5u l=12.5u b=0 ; one piece of R3
XR2 D OUT VSS rppd w=0.5u l=2u b=0 ; about 1.2 kOhm between the PMOS drain and the node

* CTN, capacitor grounded
XM2 OUT VCTRL C VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u ; wide enough to switch the cap without a lossy onset
XC1 C VSS cap_cmim w=5u l=5u ; 38 fF, sets Kvco near -0.4 f per volt at mid-window
.ends ring_tuning
