# Band run operating point at the fast corner

With the regulator and bandgap of commit b275c53, the band table's second run at the fast corner (codes 6 to 12,
`signoff run` in `.ci/run` on a clean clone of commit 3fc2911) failed. The operating point of code 6 fell through
dynamic gmin, true gmin and source stepping to ngspice's transient start. Code 6 still read its frequencies, but code
7 then started with N0 and N4 equal at 0.30 V instead of from the ring's .ic, took about 10 ns to start, and its
windows found too few crossings. The run counted 18 failed readings, and the range, model and loop benches at fast
gave no figure. The extracted ring, the regulator and the bandgap were in the deck, the other blocks on their
schematics.

The failure depends on the history of the ngspice session. Code 6 alone, from a fresh deck, converges after dynamic gmin
stepping, and so does the same run with either the regulator or the bandgap of commit 44ad093. Every operating point
of these runs also warned of a singular matrix at nets of the extracted ring that only capacitors touch.

Three changes were run on the run's own deck, cut after the code that failed:

| Change to the deck | Codes 5 to 7 of the second run | Codes 12 to 14 of the third run |
|---|---|---|
| None | code 6 falls to the transient start | code 14 falls to the transient start |
| itl1=500 itl6=200 | converges | code 14 falls to the transient start |
| itl1=500 itl6=200 and a .nodeset of the regulator's gate, tail, reference and feedback | code 6 falls to the transient start (whole range bench) | converges |
| itl1=500 itl6=200 rshunt=1e12 | converges, no singular matrix | converges, no singular matrix |

The oscillator deck of strobe/decks.py, which the band runs, the charge step, the settle runs, the loop bench's
oscillator run and the spur bench's tuning run share, now carries `itl1=500 itl6=200 rshunt=1e12`. The 1 TΩ shunt on
every node draws 1 pA a volt, far under any current that these decks read.

Each change only moved the failure, because it changes the history that the next operating point starts from. With
`itl1=500 itl6=200 rshunt=1e12` the range bench passed at the fast and slow corners and failed at typical, where code
17 fell to the transient start. A band run whose log shows a failed source stepping is therefore made again from the
code that followed it, in a session of its own without a warm-up code, and the codes below it keep their readings
(`band_readings` in strobe/characterise.py). A run that fails in any other way, or fails again, still fails the band
table.

Later runs at typical named the bandgap's four parallel bipolar transistors of b275c53 in their failures, and commit
5739a60 returns the bandgap to one core branch (doc/failures/jitter-400mhz-regulator-noise.md). On that tree the range
bench passed at typical, slow and fast and at typical and fast at 125 °C, with no failed source stepping in any band
run (`signoff sim signoff/pll.toml range --corner C -j 1`).

## Other decks

The sign-off run of commit 2f564d8 met the same kind of failure in three more places, each named by ngspice at the
bandgap's XQ1 or at a node of the PFD. The phases bench's operating point of typical sample 15 and fast sample 12
failed with the shunted options and converged with ngspice's own (`.options method=trap klu`). At typical and
125 °C the regulator run after the band table (band_regulator_3, default solver, no shunt) found no operating point.
Under the pump reference diode fault the lock window ladder at typical stopped with a time step too small at 109 ns,
and the same deck ran to its end with the shunt, with a 0.2 ns largest step, or with gear integration.

strobe/spice.py therefore makes a run that fails with a time step too small or without an operating point once more
with the other solver setting: a deck without the shunt gets `.options itl1=500 itl6=200 rshunt=1e12`, and a deck
with it loses it. The second run is named NAME_again, and a second failure, or any other failure, still fails the
bench.
