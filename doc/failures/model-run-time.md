# Model too slow for a cold start in a few seconds

The first pll_model took 7.4 s of CPU for 106 µs at 600 MHz in Icarus (typical parameter set, band 20 held, loop
closed). The ring looked up its table through automatic functions and hierarchical references on every cycle, the
filter looped over its three modes, and the regulator evaluated its exponential long after it had settled.

The ring now copies its table into local arrays once, keeps the last band row and VCTRL segment between cycles and
uses static functions. The filter update is written out for its three modes, and the regulator returns its settled
value without an exponential once 40 time constants have passed. The same run takes 1.9 s, and a cold start to
205 µs at N = 12 with pll_ctrl takes 3.5 to 4.0 s.
