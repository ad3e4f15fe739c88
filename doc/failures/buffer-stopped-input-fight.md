# Buffer halves fight when the ring stops

With the two-path buffer and equal mirrors, equal inputs leave both stage nodes at the mirror balance voltage. Path A then reads high and path B reads low, and the two output halves fight. The static bench (benches/buffer_static.sp) showed 390 uA at the typical corner and 550 uA at the fast corner with both inputs at 0 V, with OUT near 0.4 V.

Two changes fixed it. The mirror diodes were widened from 0.6u to 1.5u so that the diode voltage stays low enough for the input pair to remain in saturation at 0 V input. The output mirror of path A was made 8% wider than its diode and that of path B 8% narrower, so that at balance stage A rests low and stage B rests high and both halves hold OUT low. The static current is now about 160 uA typical and 220 uA fast, which is the bias of the two tails. A skew of 20% or more also resolved the stopped state, but it pulled the duty cycle down to 47% to 49%, so 8% was kept and the driver P/N ratio was re-centred.
