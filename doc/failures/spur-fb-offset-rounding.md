# Spur bench FB offset rounded onto REF's breakpoints

The spur bench holds the PFD, pump and filter in lock and searches the offset of FB from REF at which VCTRL stops
drifting. At the fast corner on the regulator of commit b275c53 the secant step gave an offset of 24.996 ps. The held deck printed FB's delay
to six digits, so it reached ngspice as 5.025e-09 with REF at 5e-09, and FB's breakpoints fell exactly 25 ps after
REF's with 50 ps edges. ngspice stopped with "Timestep too small; time = 4.5e-08, timestep = 1.25e-23: trouble with
node vdd#branch" and the bench gave no figure. The same deck with a delay of 5.024996e-09 ran to its end.

Every edge time of the spur decks (REF and FB delays, pulse width and period, and the VCTRL steps of the tuning
run) is now printed to 12 significant digits by `edge_time` in benches/spur.py, so the deck holds the offset that
the search computed. The tuning run's VCTRL charge step moved by the same rounding, 3.3 ps at 600 MHz, and now lies
where the bench reads it.

If you add a source to a spur deck, print its edge times with `edge_time` as well.

## Run at fast after the fix

`signoff sim signoff/pll.toml spur --corner fast -j 1 --out build/spur-fast` on the tree of commit 327aa60 (extracted ring in the
tuning runs, the other blocks on their schematics) ended both searches
without a stop, in 6.1 CPU minutes. The N = 12 search ended at 24.996 ps (5.02499573921e-09 in the deck).

| N | band | Kvco (MHz/V) | ICP code | FB after REF (ps) | residual drift (µV a cycle) | spur (dBc) |
|---|---|---|---|---|---|---|
| 12 | 16 | -227.2 | 5 | 24.996 | -0.028 | -61.50 |
| 8 | 9 | -174.1 | 5 | 44.842 | -0.816 | -63.18 |

The reference spur (ref_spur_dbc) read -61.50 dBc.
