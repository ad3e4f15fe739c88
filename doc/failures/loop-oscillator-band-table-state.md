# Oscillator run drifted from the band table's regulator state at slow

The band table solves the regulator alone at every code with the running ring current of the middle level (VDD/2)
as its load, and the model bench hands every code's solved VREG, pass gate and feedback node to the loop bench. The
loop bench's oscillator run starts from the calibrated band's state whenever the pump's preset level lies within
20 mV of VDD/2, and makes its own 600 ns start run only when that state fails the drift check (VREG within 0.1 mV
and the ring within 0.05% between the last two 100 ns windows before the sweep). Before, it took the state only when
the calibrated band was the charge code, which at typical (band 21) and slow (band 25) cost a start run of 554 and
403 s of CPU in the CI run of 2cfa204.

## What was seen

`signoff sim signoff/pll.toml loop --corner CORNER -j 1` on 780821e (extracted ring, every other block on its
schematic, on a machine that other simulations shared) against the CI run of 2cfa204, which started from a start
run at typical and slow and from the charge code's state at fast (band 16 was the charge code there).

| Figure | Typical, 2cfa204 | Typical, 780821e | Slow, 2cfa204 | Slow, 780821e (first run) |
|---|---|---|---|---|
| Start state, VREG | 795.27 mV | 795.36 mV | 876.35 mV | 876.68 mV |
| Start state, pass gate | 701.22 mV | 700.83 mV | 619.43 mV | 618.52 mV |
| oscillator_vreg_drift_mv | 0.025 | -0.060 | 0.061 | -0.102 |
| oscillator_frequency_drift_pct | -0.006 | -0.039 | 0.015 | -0.030 |

At typical the check passed, so no start run was made. At slow it failed by 2 µV, and the bench made its start run
and a second oscillator run, whose figures were exactly those of the CI run.

The typical figures that follow from the oscillator run moved as follows.

| Figure | Typical, 2cfa204 | Typical, 780821e |
|---|---|---|
| f_preset_mhz | 620.704 | 620.962 |
| vreg_v | 0.795331 | 0.795449 |
| vlock_v | 0.68772 | 0.68808 |
| kvco_mhz_per_v | -225.16 | -230.87 |
| model_error_pct | 9.06 | 8.78 |
| model_preset_error_pct | 0.084 | 0.042 |
| lock_us | 1.300 | 1.300 |
| power_mw | 3.9347 | 3.9354 |

## Cause

The solved pass gate lies below the running ring's mean gate, by 0.17 mV at fast (CI run of 2cfa204), 0.36 mV at
typical and 0.84 mV at slow. Within the first 20 ns the regulator's fast loop raises the gate, and VREG rises 0.20,
0.32 and 0.57 mV above the solved value. It then recovers with the slow time constant of 250 to 350 ns, so it is still
falling at 280 ns. At typical VREG fell 0.23 mV and the ring 0.10% over the settle. The first sweep visit (50 mV
above the preset level, read over 284 to 296 ns) read 0.048% higher than in the CI run, while the visit to 0.70 V, the
other side of the lock point, read about 110 ns later and agreed within 0.002%. That moved Kvco by 2.5% and the lock
voltage by 0.4 mV. The regulator-alone deck carries the
ring's mean current as a steady load, while the running ring draws it in pulses, which is the likely source of the
gate offset. No run checked that.

## What was tried

The slow deck was run by hand for 281 ns from the solved VREG and feedback node with the pass gate left to the
operating point. The gate started 1.2 mV lower still, and VREG moved -0.264 mV and the ring -0.073% between the two
windows, so the solved gate is kept in the initial conditions.

The fallback keeps the bench correct at every corner, but at slow it costs one more oscillator run (219 s of CPU and
3.7 minutes in the run above) than the start run alone.

## Fix

A reused state that fails the drift check is now followed by a second oscillator run from the state extrapolated
from the failed run's own first 280 ns (three marks, one exponential), and only after that by a start run. In the
next run at slow (`signoff sim signoff/pll.toml loop --corner slow -j 1` on b7d10da with the early lock record) the
band table's state passed with -0.0999 mV and -0.025%, so neither fallback ran. The margin there is a few
microvolts, so a CI run may still take the extrapolated restart at slow.
