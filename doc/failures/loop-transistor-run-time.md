# Whole transistor loop too slow for CI

The first loop bench closed the whole transistor loop at N = 12 for 4.5 us after closing. A 30 ns transient of the
whole PLL with its phase loads took 55 s of CPU at the typical corner, with KLU: about 30 minutes for each simulated
microsecond, ten times the figure in the plan. The rusage report put 93% of the time in device loading, so the cost
follows the number of PSP instances (about 1,000) and the number of time points (about 35 a ns, set by the eight
buffer edges in each cycle). Neither a larger maximum step nor looser tolerances helped without moving the frequency
by 1%.

The loop bench now uses the two runs that the specification allows for a loop over 30 minutes a corner: a settling
run with the oscillator and divider replaced by models fitted at the same corner, and ten reference cycles with every
block on transistors. The whole transistor run stays available as `make loop-whole`.

## Shorter runs around the transistor cycles

The loop bench's oscillator run now starts the regulator from the model bench's settling run when that run held
the chosen band (band 19 at typical, 26 at slow and 12 at fast in the CI run of 870722b), and runs its own 600 ns
start run only otherwise or when the drift check fails on the reused state. The oscillator then settles for 300 ns
instead of 400 ns, and the settling run lasts 3 µs after closing instead of 4.5 µs. These are wall minutes from the
file times of the typical runs (`signoff sim -j 1 signoff/pll.toml loop --corner typical`, schematic, shared machine).

| Run | Before | After |
|---|---|---|
| Model bench part | 11.6 | 9.1 |
| Start run, 600 ns | 3.7 | not run |
| Oscillator run | 5.8 | 3.9 |
| Settling run | 5.0 | 3.1 |
| Ten transistor cycles | 8.5 | 8.5 |
| Whole bench, CPU minutes | 34.6 | 24.6 |

The ten transistor cycles are now the largest part. Their pre-roll could not be cut: the ring ran 0.094% from its
settled tuning point over the 40 ns window ending at 60 ns, against the check's 0.1%, and 0.023% over the window
ending at 100 ns.
