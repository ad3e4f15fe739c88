# Phase nodes of the first drawing carry unequal wire

In the first drawing every phase node already had the same length of track and riser, yet the extracted capacitance per node spread by 14%. The figures below are the sums of every capacitor that Magic extracted on each node, to VSS and to other nets, in the ring's extracted netlist (`signoff extract signoff/ring.toml` for the first two rows, the typical run of `signoff run signoff/ring.toml` for the last).

| Drawing | N0 | N1 | N2 | N3 | N4 | N5 | N6 | N7 |
|---|---|---|---|---|---|---|---|---|
| First (fF) | 23.35 | 23.27 | 25.20 | 25.12 | 23.81 | 23.72 | 22.07 | 22.00 |
| VSS at the ends of each group of four tracks (fF) | 24.39 | 24.31 | 24.31 | 24.23 | 24.58 | 24.49 | 24.45 | 24.37 |
| VSS beside every track and every row end output (fF) | 28.72 | 28.65 | 28.60 | 28.51 | 28.88 | 28.78 | 28.82 | 28.72 |

The two cores matched each other, so the spread came from the wiring inside a core.

- The cross wires that carry each output to the opposite latch gate ran on two neighbouring Metal3 tracks with VCTRL beside only one of them, so the OUTP nodes coupled to one more wire than the OUTN nodes. VCTRL now runs between them.
- In each group of four phase tracks the inner tracks had two phase neighbours and the outer ones one. VSS tracks at the ends of each group evened the totals (second row), but a phase track still coupled to its neighbours, 90 degrees away, on one side or on both. A VSS track now lies on either side of every phase track.
- The output verticals of two neighbouring stages faced each other, so N2 and N4 (and N3 and N5) coupled by 1.31 fF against about 0.6 fF for the other pairs 90 degrees apart, and the row-end outputs N0 and N6 sat over the VSS joins. A VSS line now runs on the outer edge of every half stage, and the joins stand clear of the outputs. The N2 to N4 coupling is 0.81 fF.

The sums now lie within 1.3% of each other. The shielding costs about 4 fF a node and 26 MHz at the slow corner: the ring bench gave 943.6 MHz on the second drawing and 917.4 MHz on the last (slow corner, extracted, both from `signoff run signoff/ring.toml`). The one difference that remains in the drawn wire is the 1 um longer Metal2 drop of the OUTN cross wire.
