# No oscillation at VREG 0.5 V

With about 20 kOhm of fixed pull-up (R1, R2 and R3 in series) on every node, the first small ring did not oscillate at VREG = 0.5 V at the typical corner. The sg13_lv threshold is near 0.45 V, so at 0.5 V every device runs in weak inversion. The fixed pull-up then held the symmetric operating point near 0.45 V, where the latch PMOS has almost no gate drive and cannot cancel the load conductance.

R3 was raised, first to about 210 kOhm on the small ring, and then set at about 51 kOhm once the drivers and latch were widened six times, which raises the weak-inversion currents against the resistor. The ring then oscillates at VREG = 0.5 V at the slow, typical and fast corners, between about 117 and 204 MHz over the VCTRL window. The case was found with a hand sweep deck of the ring and its loads, and benches/ring_tune.sp now covers VREG = 0.5 V at every corner.
