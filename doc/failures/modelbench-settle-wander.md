# Settled frequency lost in the ring's own wander

The model bench scales its band table by the ratio of the settled to the early frequency of one band, which it holds
at VDD/2 for 600 ns. It took the settled frequency as the limit of three 20 ns frequency windows ending at 200, 400
and 600 ns, treated as one exponential. After the band table moved to three VCTRL levels, the band's measured
frequency, and with it the settling run's time step, changed by 0.1%. The typical run
(`signoff sim -j 1 signoff/pll.toml model --corner typical --at temp=27`, band 19, schematic) then failed with
"steps of -2.917e+05 and -3.689e+05 are not one settling exponential".

VREG in the two runs agreed to 0.1 µV at every window and fell as one clean exponential. The frequency of the
20 ns windows did not. It wandered by up to 0.1 MHz (0.015%) between runs, as much as the regulator moved it
between two marks, so the three-mark limit was decided by that wander. The earlier run had passed with a limit of
598.61 MHz, and the failing records gave 598.43 MHz over 50 ns windows.

The bench now fits a straight line through the frequency and VREG of ten 50 ns windows from 100 to 600 ns, and
reads the line at the settled VREG, which it still takes as the limit of the three VREG marks. The regulator is the
run's only slow state, so the ring follows VREG. On the records of both runs this gives a correction of -0.254% and
-0.238%, against -0.232% from the three marks of the run that had passed. A unit test with a seeded 1 ps random walk
on every period shows the old limit failing on half the seeds and missing by up to 0.5 MHz, and the fit within
0.07 MHz.
