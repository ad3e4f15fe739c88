# PFD pulse read 48 ps long with a loose time step

To shorten benches/lock_window.sp the tolerance was first relaxed to the default reltol of 1e-3 with a 50 ps largest step. At the typical corner (schematic) the PFD's UP pulse at zero phase error then read 623 ps against 575 ps at reltol 1e-4, and a hand run of the earlier 100 ns version of the deck at reltol 1e-5 gave 571 ps. The window figures moved by up to 10 ps.

The bench keeps reltol 1e-4 with a 50 ps largest step, which keeps the pulse within 4 ps of the reltol 1e-5 run, and it costs about 9 CPU minutes a corner. Each trial runs 76 ns, three reference cycles after the reset is released, to keep that time down.
