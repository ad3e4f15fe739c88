# Buffer duty cycle drifts with VREG on a single 5T path

The first buffer was one PMOS-input 5T stage followed by two inverters. On the duty bench (benches/buffer_duty.sp) at the typical corner it gave a duty cycle of 45.0% to 48.6%, lowest at VREG = 0.5 V and 600 MHz. The stage output rises through the input pair but falls only after the mirror diode has moved, so the two edges have different delays, and the difference changes with input amplitude. Resizing the first inverter moved the whole set by about 2% but left a 2.5% spread between VREG = 0.5 V and 1.05 V.

The fix is a second 5T path with the inputs swapped and one more inversion, driving the same output through its own half of the driver. Each output edge is then the average of a fast edge from one path and a slow edge from the other. After centring the driver P/N ratio (1.6u over 0.8u) the duty bench gave 49.8% to 50.2% at all three corners.
