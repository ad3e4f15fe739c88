# Phases bench runs that found no clean operating point

The phases bench runs the regulator, the extracted ring, the eight buffers and their phase loads with the ring held
apart by an .ic at the start of every run. In the CI run of commit c7b6662 two of its 60 samples lost figures because
ngspice found that held operating point only by a long way round, and at one of them the circuit that it found was
wrong.

## Slow sample 4

Sample 4 at the slow corner (ss, 1.14 V, 125 °C, mismatch on) stopped in its second search run, band 23 with VCTRL at
0.5419 V, before the first time point. Gmin stepping and source stepping failed, ngspice's pseudo-transient start
ended in NaN at every node, and the log gave "Timestep too small; initial timepoint: trouble with xbandgap.xq1". That
sample printed no spacing or duty figure, so the bench gave its slow-corner figures over 19 samples.

Hand runs of the failed deck converged to VBG 0.613 V and VREG 0.854 V when any one of three lines was taken out: the
ring's .ic, the bandgap's .nodeset, or KLU. More solver options (noopiter, more source steps, more iterations, no gmin
stepping) did not help, and a gmin of 1e-10 S, which did, would add leakage of its own at 125 °C.

## Fast sample 9 at 400 MHz

Sample 9 at the fast corner lost its 400 MHz half. Its fifth band search run, band 10 with VCTRL at 0.63 V, found one
rising crossing of PH0 where three are needed. The log of that run shows the same path: gmin and source stepping
failed, and the pseudo-transient start finished "successfully" in a state where the ring did not run. A hand run of
the same sample at band 9 and 0.4225 V went the same way. With ngspice's default pseudo-transient of 10 us it was still
running after four minutes and was stopped. With that start cut to 10 ns it finished, and its ring ran at 515 MHz,
far above the 395 to 407 MHz of the runs beside it in VCTRL. The same point started from a clean operating point ran
at 394 MHz, so the ring is not at fault.

## Fix

The bench now starts every band from an operating point solved without the ring's .ic. For each new band it runs an
operating point of the same circuit with the .ic left out, which converges where the held one fails, and every
later run in that band carries all of its node voltages as a .nodeset, with the ring's eight held nodes still set by
the .ic. The circuit and its solver options stay as they were. A run whose log shows that ngspice still needed its
pseudo-transient start fails, since its end state cannot be trusted.

By hand, on the headers and netlists of the CI run, both failed points started cleanly (benches/phases.py at commit
5221663, one search run each, extracted ring, schematic buffers and regulator):

| Sample | Point | Before | After |
|---|---|---|---|
| slow 4 | band 23, 0.5419 V | NaN at every node | converged, VBG 0.613 V, VREG 0.854 V, 601.6 MHz |
| fast 9 | band 9, 0.4225 V | pseudo-transient, wrong state | no gmin stepping, 393.9 MHz |

Where the old start converged, the new one moved the search frequency by 0.02 % or less (slow sample 1: 624.48 MHz at
band 23 and 0.57 V either way). The operating point costs one short run of about 3 s for each band that a sample
visits, two or three a sample.

The whole bench then measured both samples. `signoff sim runs/long.toml phases --corner slow --samples 4 -j 1` at
commit 434838d (extracted ring, same headers and netlists as the CI run) completed samples 1 to 4, with 15.18 to
17.72 ps spacing error at 600 MHz and duties from 48.71 to 51.72 %. Sample 4 gave 17.16 ps at 600 MHz and 22.66 ps at
400 MHz. Fast sample 9, run by hand at commit 434838d, gave its 400 MHz figures at band 12 and 0.85 V.

A search run whose ring still does not oscillate now moves up a band instead of stopping the sample, since a higher
band gives a higher VREG (doc/failures/ring-cold-start-low-vreg.md).

## Borrowed starts

Later, to save run time, only the first band of a sample gets its own operating point. A run in any other band starts
from the nearest band's, and that band's own operating point is solved only when such a run fails or needs ngspice's
pseudo-transient. The nodes that differ between bands are mostly the regulator's, and the ring's held nodes are still
set by the .ic. In the phases runs of commit ecb994d at slow, typical and fast (`signoff sim signoff/pll.toml phases
--corner C -j 2`, 20 samples each, extracted ring, schematic buffers), every 400 MHz measuring run and every run after
a band jump started from a borrowed start, and none of them fell back to its own. At the 96 of 120 measuring points
whose band and VCTRL matched those of the previous bench (benches/phases.py as at d465357), the frequency moved by
0.01 % or less and the spacing error by 0.16 ps or less.
