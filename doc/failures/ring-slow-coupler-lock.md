# Core B slow to reach 45 degrees at low VREG

With 4 um coupler devices, core B was still between 34 and 44 degrees after core A at the end of a 300 ns run at VREG = 0.5 V, typical corner, in benches/ring_tune.sp. The bench starts core B in phase with core A. At 0.5 V the swing is too small to turn the diode-connected devices on well, so the coupling is weak and the cores pull together slowly.

The coupler devices were widened to 8 um, which costs about 2% of frequency at VREG 0.5 V. At the end of a 400 ns run at the lowest band core B is then within 0.7 degrees of 45 at every corner.
