# VCTRL leaves the window after a drift from fast-cold to hot at low supply

The loop was calibrated on the model at the fast process, 1.26 V and -40 C, and the ring's band table, the pump
currents and the leakage were then ramped over 200 us to their values at 125 C and 1.14 V without a recalibration
(`make drift`, block measurements on the extracted ring with the other blocks on their schematics, ramp on the model
with pll_ctrl, record in doc/runs/drift.txt). The calibration chose band 11 and ICP code 5 at N = 12 and locked at
0.610 V.

Band 11 runs 21.1% slower at 0.610 V at the hot, low-supply end. The VCTRL window takes up 11.2% of a uniform
slowdown from the calibrated point (13.6% of a speedup), but the ring's curve is steeper at the hot end, so the band
still reaches 600 MHz at 0.275 V. The model held lock over the whole ramp with no recalibration. VCTRL crossed the
window's 0.3 V floor at 86% of the ramp and ended at 0.272 V, 28 mV below it.

Below 0.3 V the model extends the ring's table linearly and keeps the pump's full current, while the window is the
pump's compliance range. The run therefore does not show that the transistor loop holds there, and the case stays
open. The drift moves the band by more than the fine range because VREG is a fixed fraction of VDD. A string
reference that does not follow the supply would remove most of it. Until then, recalibrate after a supply or
temperature change (the logic recalibrates by itself after a lost lock).

## Fix

The string is now fed from the bandgap (commit 972b504) instead of dividing VDD. `make drift` was run again on that
tree (commit d293281, doc/runs/drift.txt): calibration chose band 16 and ICP code 5 at N = 12 and locked at 0.592 V;
at 125 C and 1.14 V the band runs 2.8% slower at that VCTRL against a fine range of 10.4% slower and 14.4% faster,
and it needs 0.542 V for 600 MHz. Over the ramp and after it VCTRL stayed between 0.555 and 0.592 V, 255 mV above
the window's floor at its least, and lock held with no recalibration. The case is closed.
