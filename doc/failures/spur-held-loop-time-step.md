# Spur bench held loop stopped on its time step

The spur bench's held loop (PFD, pump and filter on transistors, REF and FB from pulse sources through 200 Ω) first ran
with `tran 10p` and a 20 ps maximum step. At the typical corner ngspice stopped with "Timestep too small" at an FB
falling edge, so the bench gave no figure. The same deck ran with a 10 ps or a 50 ps maximum step. The bench keeps a
10 ps step (RUN_STEP in benches/spur.py), and the CI run of 0fdfcec ran it at every corner and under the pump
sink-unit fault without a stop.
