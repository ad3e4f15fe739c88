# Spur bench null offsets and the held loop's settling

The spur bench starts its offset search at the offset that nulled VCTRL's drift at each corner and N, and a first
run there within 1 µV a cycle ends the search. In the CI run of 2e6f2dd (spur bench, schematic PFD, pump and filter,
Kvco from the extracted ring) every first run at the recorded offsets drifted too far, so each chain made a second
eight-cycle run. The held runs of a corner took 16 cycles a chain instead of 8, about 2.4 of its 7.5 to 8.3 CPU
minutes.

| corner | N | recorded offset (ps) | its drift (µV a cycle) | null found (ps) | its drift (µV a cycle) |
|---|---|---|---|---|---|
| typical | 12 | 34.33 | +1.624 | 35.51 | +0.061 |
| typical | 8 | 38.34 | +2.132 | 39.90 | +0.158 |
| slow | 12 | 56.84 | +1.025 | 57.69 | +0.120 |
| slow | 8 | 57.80 | +1.323 | 59.11 | +0.165 |
| fast | 12 | 24.74 | +1.599 | 25.76 | +0.026 |
| fast | 8 | 44.47 | +1.000 | 45.12 | +0.113 |

The nulls moved later by 0.65 to 1.56 ps. The recorded offsets date from before the pump's preset output switch and
its dummies were changed (commits 50eeb08 and 2287cbd), which fits a shift of this size, but no run isolated the
cause. The offsets now in the bench are the nulls found in that run. With them the bench at typical
(`signoff sim signoff/pll.toml spur --corner typical -j 1 --out build/sim-spur-typical` at commit 341511b,
schematic blocks) ended each search with its first run, at +0.061 and +0.158 µV a cycle, in 5.07 CPU minutes
against 7.61.

## Settling of the held loop

The held loop starts with VCTRL, the pump output and the filter's inner node at the lock voltage, and VCTRL's step
from one cycle to the next then settles over a few cycles. The drift that the search reads is the slope through
VCTRL sampled 1 ns before three successive REF edges. Read from the second run of each chain in the CI run of
2e6f2dd, eight cycles long, the drift depends on the first cycle sampled as follows.

| corner | N | from cycle 1 | from cycle 2 | from cycle 3 | from cycle 6 |
|---|---|---|---|---|---|
| typical | 12 | +2.068 | +0.183 | +0.061 | +0.054 |
| typical | 8 | +2.536 | +0.300 | +0.158 | +0.152 |
| slow | 12 | +7.143 | +0.745 | +0.120 | +0.044 |
| slow | 8 | +7.457 | +0.811 | +0.165 | +0.093 |
| fast | 12 | +0.852 | +0.047 | +0.026 | +0.032 |
| fast | 8 | +1.172 | +0.137 | +0.113 | +0.114 |

Drift is in µV a cycle. Only from cycle 3 does the reading stay within 0.1 µV of its settled value, so search runs
still skip three cycles and last five. The ripple settles sooner. Its six harmonic amplitudes over six periods from
cycle 1 differ from those from cycle 2 by at most 0.05 percent in every run of the rows, so the ripple run now skips
one cycle and lasts seven, and the spur at typical moved by 0.002 dB.

Under the planted pump fault (the base sink unit drained into VOUT) the loop settles far more slowly. In the CI run
of 2e6f2dd the final runs of the fault read at most 0.31 µV a cycle from cycles 3 to 5, while VCTRL still stepped by
+9 to +88 µV a cycle at the eighth cycle, so the residual drift that ends the fault's search is not a settled one. The fault's 50 MHz ripple from cycle 1 differs
from that from cycle 2 by at most 0.16 percent, and its fifth and sixth harmonics, 40 dB below the first, by up to
2 percent. The fault's spur at typical moved from -16.66 to -16.64 dBc with the seven-cycle ripple run, far above the
-35 dBc limit.

## Running ring

The held loop with the running ring on VCTRL (`signoff sim runs/long.toml spur_ring --corner typical -j 1 --out
build/spur-ring-typical`, extracted ring, other blocks schematic, N = 12) settles later and never becomes periodic
within its record. At commit 341511b, with a seven-cycle ripple run, its 50 MHz ripple read 490.7 µV and its spur
-57.08 dBc. The 50 MHz ripple over five periods from cycle 1 read 11.6 percent below that from cycle 2, so the ring-held
loop keeps its ripple run of eight cycles (commit a9ed0d3), which read 527.4 µV and -56.46 dBc. Even there
the 50 MHz ripple over five periods reads 467.3, 528.8 and 506.3 µV from cycles 1, 2 and 3, and the ring's frequency
falls from 603.9 to 599.9 MHz over the eight cycles while VCTRL drifts by under 1 µV a cycle from cycle 3 on. The
ring-held spur therefore moves by up to 1 dB with the start of its window. The capacitor-loaded rows are not
affected, because their ripple is periodic to 0.05 percent.
