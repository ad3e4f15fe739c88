# Ring held in a common-mode latch

The first sizing (2 um drivers, a 1 to 2 um latch and 4 to 6 kOhm of fixed pull-up on every node) did not oscillate at the typical corner with VREG at 0.8 V. Both outputs of each stage settled at the same level, with N0 and N4 near VREG and N2 and N6 near 0.2 V. Each core is an even loop of inverting stages for the common mode, so with a strong resistive pull-up and a weak latch the common-mode gain exceeds one and the ring latches there.

The fix was to keep the resistive pull-up weak against the latch and to make the latch 1.5 times the driver width. R3 is now about 51 kOhm and R1 plus R2 about 2.4 kOhm, and the latch still stays below the drivers at full gate drive, so it can always be flipped. The case was found with a hand sweep deck of the ring and its loads, which is not kept in the project. benches/ring_start.sp now starts the ring from several states and from a VREG ramp to show that it reaches oscillation.
