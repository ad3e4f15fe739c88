# Second pole pulled down by the pump output

The first filter used C2 = 0.30 pF, which with C3 (0.10 pF) and the assumed 0.15 pF ring input makes 0.55 pF. An AC probe of the pump output at the typical corner read 0.149 pF (switch drains, preset switch and the gates of the replica inputs), which would have put the shunt total at 0.70 pF and the second pole near 18 MHz.

C2 was cut to 0.15 pF. benches/loop_filter_ac.sp, which loads VIN with the pump, now places the -45 degree return of the impedance phase at 24.6 MHz at the typical corner.
