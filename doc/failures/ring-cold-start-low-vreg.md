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

## With the buffers and the bandgap-fed regulator

The logic enables the regulator only at code 31 (the architecture's Control logic section) and keeps it enabled in
standby, so the ring never starts from rest at a low code. The logic bench checks that the regulator comes up only at
band 31, and a copy of the logic that enters the start wait at band 16 fails that check.

The starting-state cases were run again at the typical corner with the extracted ring, the eight schematic buffers
and their phase loads (`signoff sim runs/long.toml ring_start --corner typical -j 1`, commit 68ce99f,
doc/runs/ring-start-typical-modes.txt). The run reached its 120 minute limit during the cases at 0.8 V, so the cases
at 0.8 V and at VDD - 0.15 V were not run.

| VREG | Core B 0° after core A | 90° | 180° | 270° | Ramp from zero |
|---|---|---|---|---|---|
| 0.5 V | time step too small at 10 ns | 44.0° | 44.0° | time step too small at 10 ns | no start, 4.5 µV swing |
| 0.7 V | 44.9° | 44.9° | 44.9° | 44.9° | time step too small at 10.05 ns |

The start from rest at code 31 of the same run reached the 45° mode (45.0°) 1.08 µs after enable. VREG was still rising
under the string filter at 0.836 V when the run stopped at 3.5 µs, so its settling time was not measured.

Every stop comes at the enable source's breakpoint at 10 ns, which is still placed when the case holds EN low, and
ngspice names the noise source on N1, which these cases set to zero. Neither was changed, so three of the ten cases
give no figure.
