# Regulator load bench ran for ten minutes per corner

The first `benches/regulator_load.sp` declared the ring pulse source as a 1.2 GHz pulse of zero amplitude during the load-step runs. ngspice still places a breakpoint at every edge, so each 8 us load-step transient took thousands of 50 ps steps and the bench ran for over ten minutes at the typical corner. The pulse source now has a 1 s period until the ripple run, and that run starts from an operating point that already carries the pulses' average current, so it needs only 0.4 us. The whole bench takes about 90 s per corner.
