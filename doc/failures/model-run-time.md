# Model too slow for a cold start in a few seconds

The first pll_model took 7.4 s of CPU for 106 µs at 600 MHz in Icarus (typical parameter set, band 20 held, loop
closed). The ring looked up its table through automatic functions and hierarchical references on every cycle, the
filter looped over its three modes, and the regulator evaluated its exponential long after it had settled.

The ring now copies its table into local arrays once, keeps the last band row and VCTRL segment between cycles and
uses static functions. The filter update is written out for its three modes, and the regulator returns its settled
value without an exponential once 40 time constants have passed. The same run takes 1.9 s. A cold start with pll_ctrl, through
lock, 100 µs of standby and relock (about 205 µs), now takes 1.4 to 3.8 s of CPU for N = 8 to 12 with the measured
typical set, on a machine shared with other runs.
