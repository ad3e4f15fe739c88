# Phases bench sample stops on the bandgap's operating point at the slow corner

In the CI run of commit c7b6662 the phases bench's sample 4 at the slow corner (ss, 1.14 V, 125 °C, mismatch on)
stopped in its second band search run before the first time point. ngspice gave NaN at every node and "Timestep too
small; initial timepoint: trouble with xbandgap.xq1", so that sample printed no spacing or duty figure and the bench
gave its figures over 19 samples at the slow corner. The first search run of the same sample, and every other sample,
converged. The CI run of commit 0fdfcec, before the bandgap was in the bench, measured all 20 samples.

Hand runs of the failed deck, with the transient cut to 0.2 ns and kept under build/ only, converged to VBG 0.613 V
and VREG 0.854 V when any one of three lines was taken out: the ring's .ic, the bandgap's .nodeset, or KLU. With all
three in place it gave NaN, also with noopiter added or with gmin stepping turned off. The bandgap's operating point at
the slow corner is therefore fragile in decks that also start the ring from an .ic, the same failure that the loop
bench's settling run met (doc/failures/loop-settling-slow-operating-point.md).

More hand runs of the same cut deck converged with gmin raised to 1e-10 S and with a 1e15 Ω shunt on every node, and
stayed at NaN with more source steps or more iterations. The 1e15 Ω shunt did not cure the loop bench's settling deck,
so no single solver option cures both decks, and a gmin of 1e-10 S would add leakage of its own at 125 °C.

No fix was made in this run. The robust cure is a start for the bandgap's operating point that does not depend on the
solver's path, for example solving the operating point without the ring's .ic and starting the transient from it,
and then running the phases bench again at the slow corner.

## A 400 MHz search at the fast corner

The same CI run lost the 400 MHz half of sample 9 at the fast corner. Its fifth band search run, band 10 with VCTRL at
0.63 V, found one rising crossing of PH0 where three are needed, so the ring was not running in that run, and the
sample gave its 600 MHz figures only. Band 10 puts VREG near 0.63 V at the fast corner, where a ring started from the
deck's initial state need not reach oscillation (doc/failures/ring-cold-start-low-vreg.md). The logic never starts
the ring there, because it lowers the band only while the ring runs, but each search run of the bench starts its ring
afresh. The run was not repeated, and the deck was not changed.
