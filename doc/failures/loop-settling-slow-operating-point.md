# Loop bench settling run stops on its operating point at the slow corner

The first CI run with the bandgap in the loop bench (commit a8cdcc2) stopped the settling run at the slow corner (ss,
1.14 V, 125 °C) before its first time point. ngspice gave NaN at every node and "Timestep too small; initial
timepoint: trouble with xbandgap.xq1". The typical and fast settling runs of the same CI run converged.

Hand runs of the CI deck, kept under build/ only, found the cause. The bandgap with the pump, the bandgap with the
PFD, and the PFD with the pump each converge on their own, but the bandgap, PFD and pump together give NaN. Removing
the .ic line or the bandgap's .nodeset, a lower gmin, more gmin or source steps, more iterations and a shunt
resistance all gave NaN again. KLU converged, and so did noopiter, which skips Newton's first try and goes straight to
gmin stepping. Both found VBG at 0.6059 V and IREF_PUMP at 0.5348 V. noopiter was kept because it leaves the
transient solver alone, and it finds the same operating point as before at typical (VBG 0.6017 V) and fast
(0.5990 V). The settling run at the slow corner then ran through its 3.1 µs.

The failed run also hung. Its first transient had no data, so both FB measurements read 0 and the loop that places
the first reference edge after the pre-roll stepped by a zero period without end, until the bench's time limit. That
loop now stops after 20 steps with an error, and a unit test runs it in ngspice with a zero period.
