# CI over its two-hour limit

The CI run of commit c7b6662 on a clean clone took 121 minutes on 8 cores, past the 120 minute limit that the CI
machine sets, so that run counts as not finished. Its benches used 505 CPU minutes, about 4.2 cores on average. The
rows of signoff/pll.toml took 78 minutes, its faults 34 and signoff/ring.toml 8, one after the other.

The record of that run showed where the time went. Three benches simulated the same circuit at the same corner.
The range bench's band table (9.7 to 11.2 CPU minutes a corner) was read again by the model bench at three of its
levels (7 to 10 minutes), and the loop bench measured every block again as the model bench had (12 to 15 minutes a
corner), band table and regulator settling included. The pump reference fault ran the model bench once more at each
corner, band table and all, though the patch does not touch the ring or the regulator. The loop bench started last,
because signoff starts its benches in the order of the specification's rows, and its 45 minute run at the fast
corner set the end of the rows.

## Fix

spice.run now keys each deck by what decides its result: the deck's lines, the corner header, the kit's start-up
file, and every definition of the subcircuits that the deck reaches. A run whose key matches a finished run of the
same sign-off run, faults included, is not simulated again. Its log and written files are copied from the first run,
and the bench's log says which run it shares. A run still going holds a lock, and a second bench waits for it. A run
that failed is never shared. The shared runs live in the sign-off run's output folder, which signoff empties at the
start of each run, so no run outlives the sign-off run that made it.

The model and loop benches now read their band table from the range bench's deck across the whole window, with the
ring input's charge step, and keep the three levels they use. One run of it serves all three benches at a corner.
The two sign-off configurations run side by side.

In `signoff sim signoff/pll.toml range model --corner typical -j 2` at commit 6ce327d (extracted ring), the model
bench at the typical corner took the range bench's band table and used 5.1 CPU minutes, against 17.4 in the CI run
of c7b6662. The range figures stayed the same to the last digit (137.944 and 1227.14 MHz, 19.64%). The ring input
capacitance read 122.3 fF against 118.1, because the charge step's period now comes from the five-level table, and
the model's crossover over N = 8 to 12 became 1.54 to 2.18 MHz against 1.32 to 2.12, with the phase margin at
61.3° or more and relock at 2.03 to 2.11 µs.

The phases bench now takes fewer and shorter search runs (doc/failures/phases-slow-sample-operating-point.md), the spur
bench starts its offset search where it last nulled the drift and runs its two chains side by side, and the loop
bench runs its transistor run beside the oscillator chain. The CI run of commit d465357 on a clean clone then took
48 minutes on 8 cores and 318 CPU minutes, against 121 and 505. The rows of signoff/pll.toml took 41 minutes, its
faults 7, and signoff/ring.toml ran beside them. Every row met before stayed met, and all 60 phases samples gave
their figures.

It is still above the 30 minute aim. The phases bench takes 79 CPU minutes over its 60 runs and starts first, the
model bench takes 17.5 and 17.8 CPU minutes at typical and fast at 125 °C, where nothing is shared, and the loop
benches start last and run 13 to 17 minutes each.
