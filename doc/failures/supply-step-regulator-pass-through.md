# Supply step: the regulator passes most of a 10 mV step to VREG

The supply step bench (benches/supply_step.py) closes the whole transistor loop at N = 12 in lock on the band that
the model's calibration chose, steps VDD by 10 mV over 1 ns through 0.1 Ω, and measures each output against REF at
every reference cycle. The plan's target is at most 50 ps of peak phase error. Both runs were at the typical corner,
with the extracted ring and every other block on its schematic.

| Figure | Before the bandgap fed the string | With the bandgap and the string filter |
|---|---|---|
| Run | short development run on 2ed054d, step 0.38 µs after closing, 0.4 µs after it | `make supply-step CORNER=typical` at b1463e0, step 0.88 µs after closing, 1.5 µs after it |
| Record | doc/runs/supply-step-typical-before-bandgap.txt | doc/runs/supply-step-typical.txt |
| Band, lock voltage | 18, 0.629 V | 21, 0.660 V |
| Peak phase error, worst output | 1849 ps (PH6) | 1928 ps (PH6) |
| PH0 at its peak | 1838 ps early, 161 ns after the step | 1915 ps early, 161 ns after the step |
| VREG's largest move | +7.55 mV at 41 ns | +7.57 mV at 41 ns |
| VREG's final move | +4.26 mV | +0.06 mV, within 1 mV from 581 ns on |
| VCTRL's final move | +43.3 mV | -2.3 mV |
| Spread before the step | 102 ps (start transient not yet over) | 18.6 ps over 300 ns |
| End of the run | 979 ps from the mean before the step | 102 ps, after an overshoot of 951 ps at 781 ns |

The regulator's supply rejection is near 0 dB from 0.1 to 20 MHz (0.07 dB at its worst code at typical, regulator
rejection bench, doc/runs/regulator.md), so 7.6 mV of the 10 mV step reaches VREG within 41 ns. The ring speeds up
for the 0.6 µs that VREG takes to come back, faster than the loop's crossover near 1.7 MHz (loop bench) can follow, and the
outputs run ahead by almost 2 ns. The eight outputs move together within 17 ps.

The bandgap removed the slow path: VREG now returns to within 0.06 mV of its level before the step, and VCTRL no
longer has to take up a lasting frequency change. It did not lower the peak, which the fast path sets, as the plan's
Reference section expected. The plan's estimate of 0.5 to 0.8 ns was low by about 2.4 times.

The fix is the plan's regulator rejection of at least 24 dB from 0.1 to 20 MHz. Three redesigns reached at most 8.9
to 20.8 dB and were not kept (doc/runs/regulator.md). Scaled linearly with VREG's move, which is an estimate, 50 ps
needs VREG to see about a fortieth of today's move, about 32 dB of rejection where the step's energy lies.

The record also fails two of the bench's own checks. The error wandered by 18.6 ps over the 300 ns before the step,
against a steadiness limit of 10 ps, and it had not come back within 20 ps of its mean 1.5 µs after the step. The
peak is about a hundred times the wander, so the figure stands, but a run that shows the recovery needs a longer
window after the step (the overshoot and its return took more than 1.5 µs) and a longer pre-roll. It was not run,
because each simulated microsecond of the whole loop costs about 25 CPU minutes (82.5 CPU minutes for the record).
