# Transistor run and settling run saw the regulator at different points of its recovery

After the first loop bench's ten transistor cycles the phase error was 394 ps at the typical corner, while the
settling run from the same start was near 0 ps. The fitted oscillator of the settling run did not stand for the
transistor ring, and a model fitted the same way would miss the 20% agreement.

## Cause

Every oscillator deck starts from an operating point with the ring's phase nodes held apart. The held ring draws a
different current from the running ring, so VREG starts a few mV away from its running value, and the regulator
then recovers with a time constant of about 250 ns at the typical corner and 350 ns at the slow corner. A 1.5 us
run of the bench's oscillator deck with VCTRL at VDD/2 (regulator, ring, buffers and phase loads, schematic) shows
it in 50 ns bins.

| Corner and band | VREG, first 50 ns | VREG after 1.5 us | Ring against its last 100 ns |
|---|---|---|---|
| typical, band 20 | 813.7 mV | 812.8 mV | +0.43% at 0 to 50 ns, +0.16% at 200 ns, +0.03% at 600 ns |
| slow, band 26 | 891.2 mV | 885.3 mV | +1.67% at 0 to 50 ns, +1.01% at 200 ns, +0.33% at 600 ns, +0.08% at 1 us |

The first bench took its tuning curve 60 to 340 ns after such a start. Its transistor run started from another
operating point, with the ring held at levels scaled to the VREG of the sweep's last point, and ran its ten cycles
100 to 300 ns after it. The two runs therefore saw the same ring at different points of the same recovery, and the
transistor ring ran 0.4 to 0.6% under the curve at typical. At 600 MHz, 0.5% is about 100 ps of FB drift in each
reference cycle, which the loop only starts to correct within the ten cycles.

## Fix

The loop bench now starts both runs from a settled regulator and ring.

1. A first oscillator run of 600 ns at the preset level takes the mean of VREG, the pass gate and the feedback
   divider's midpoint over 20 ns windows ending at 200, 400 and 600 ns, and extrapolates each to its limit as one
   exponential.
2. A second run starts from those three values as initial conditions. It must drift less than 0.1 mV in VREG and
   0.02% in frequency between its last two 100 ns windows, or the bench fails. Its tuning curve is then taken in
   that state, with short visits to each level and back to the preset level, so that the regulator stays where
   the closed runs start.
3. The transistor run starts its regulator from the second run's state. Before closing, its VREG must lie within
   1 mV and its ring within 0.1% of the settled tuning point at the preset level, or the bench fails.

On the data above, the extrapolation from 200, 400 and 600 ns gives 812.85 mV at typical against 812.84 mV after
1.5 us, and 885.11 mV at slow against 885.28 mV after 1.5 us, where VREG was still falling.

## Figures after the fix

Both runs now start at the preset level, so the error after ten cycles is no longer near zero. The ring starts
2.2% fast at typical (613.0 MHz on band 20) and 1.6% slow at slow (590.4 MHz on band 26). The figures come from
the loop bench on the schematic, with band and ICP code from the model bench (band 20 and code 5 at typical, band
26 and code 5 at slow).

| Corner | Transistor run before closing | Settling run after ten cycles | Transistor run after ten cycles | Largest difference over the ten cycles |
|---|---|---|---|---|
| typical | VREG +0.0003 mV, ring +0.023% | -2033 ps | -1980 ps | 2.6% of the initial error |
| slow | VREG -0.0002 mV, ring +0.0004% | 1205 ps | 1254 ps | 3.5% of the initial error |

The first bench's 394 ps against 0 ps at typical was 20% of the initial error.
