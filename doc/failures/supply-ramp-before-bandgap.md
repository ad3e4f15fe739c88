# Supply ramp: VCTRL left the window while the string divided VDD

The supply ramp case calibrates the model at one supply end and ramps the band table, pump currents and leakage to
the other end over 300 us without a recalibration, at the typical process and 27 C (`make supply-ramp`, block
measurements by the drift bench on the extracted ring with the other blocks on their schematics, ramp on the model
with pll_ctrl). It was first run on the tree before the bandgap fed the string (2d0cd3f with the case's own changes,
`python3 benches/drift.py --model ... --ramp-us 300` on drift bench runs at 1.26 V and 1.14 V). Both ramps left the
window.

| Ramp | Band | VCTRL at calibration | Band's change at that VCTRL | VCTRL left the window | VCTRL at the end |
|---|---|---|---|---|---|
| 1.26 V to 1.14 V | 16 | 0.670 V | -23.2% | at 61% of the ramp | -0.119 V, past the 0 V rail from 90% of the ramp |
| 1.14 V to 1.26 V | 20 | 0.598 V | +28.0% | at 45% of the ramp | 1.205 V, 245 mV over the window's 0.96 V ceiling |

The string divided VDD, so VREG and the band followed the supply by far more than its fine range of 10.5 to 14.6%. The
model held lock in both ramps only because it extends the ring's table past the window and keeps the pump's full
current there. In the circuit VCTRL stops at the rail, so the ring cannot reach 600 MHz and lock is lost.

The first runs also showed that the model's drift bench kept the rails of the calibration supply, so it flagged
1.15 V as outside the rails at the end of the 1.14 V to 1.26 V ramp. The drift end file now carries the end supply,
and the filter model's rails follow the supply along the ramp.

Fix: the bandgap now feeds the string and the pump (972b504), and the string's input is filtered (e91a4e8). On that
tree `make supply-ramp` at b1463e0 gives +0.25% and +0.13% at fixed VCTRL, VCTRL within 10 mV of its calibrated
level, and lock held both ways with at least 162 mV to either end of the window (doc/runs/supply-ramp.txt). A first
run on the tree with the bandgap but without the filter (a22205b) gave +0.7% and -0.9%.
