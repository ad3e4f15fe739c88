# No clean cold start at the lowest bands

When VREG is ramped from zero in 20 ns to 0.55 V or less, the ring does not start at any corner. It settles in a common-mode latch instead, with N0 and N4 near 0.36 V, N2 and N6 near 0.05 V and core B in the matching state. At these levels every device is in weak inversion, where the common-mode gain of a stage stays near one whatever the sizes, and the drivers hold the low pair so far down that its latch cannot split it. A ramp to 0.6 V does start the ring at every corner, but into a second coupled mode with core B 84 to 98 degrees after core A and about 4% less swing, which held for 1.4 us at the typical corner. Ramps to 0.7 V and above reach the 45 degree mode.

A ring that is already running keeps the 45 degree mode when VREG falls from 0.8 V to 0.5 V in 0.1, 20 or 200 ns, at every corner.

These changes were tried at the typical corner. The first three rows started from zero node voltages with VREG applied at once, in a hand sweep deck, and the last three rows used the 20 ns ramp.

| Change | Start at 0.5 V | Start at 0.55 V | Start at 0.6 V |
|---|---|---|---|
| Latch of 27 or 36 um | no start | not run | no start |
| Minimum length on drivers or latch | no start | not run | not run |
| Coupler of 0.3 to 4 um | no start | not run | not run |
| Coupler of 2 or 4 um, ramp | not run | not run | no start |
| Coupler of 16 um | no start | 69 degree mode | 45 degrees |
| Coupler of 24 or 32 um | no start | no start | 45 degrees |

None of them gives a clean start at 0.5 V, so the 8 um coupler was kept. The design relies on the band search, which starts at code 16 (about 0.8 V). You must enable the regulator at a code that gives 0.7 V or more (about code 13 at the slow corner) and move to lower codes only while the ring runs. benches/ring_start.sp keeps the ramp start at VREG = 0.5 V as a listed miss and shows the ramp start at 0.7 V. The hand decks for the falling-VREG case and the table above are not kept in the project.
