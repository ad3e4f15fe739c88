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

## Second round

The CI run of commit 52324dd took 50 minutes on this machine: the rows 42 minutes and the faults 8. Its record
showed the loop benches starting 20 to 25 minutes in and running 11.6 to 17.1 minutes, the model bench at typical
and fast at 125 °C taking 19.5 and 20.1 minutes, almost all of it the band table that nothing shares there, and the
spur fault simulating the healthy ring's search and tuning runs again, because the spur bench keeps them in
subfolders that the shared runs did not reach.

These changes followed, each measured on its own bench before it was merged:

- The band table runs as four runs of eight codes side by side, each after the first starting from one warm-up code
  below it, then the charge step as its own run. Its wall time at typical fell from about 12.8 to 5.8 minutes for 3%
  more CPU. The codes read on another time grid moved by up to 0.6% at typical and c_vctrl by up to 8% at slow,
  which is the table's reading noise (doc/failures/modelbench-table-reading-noise.md).
- The model bench runs its eight block measurements four at a time once the table has ended.
- The phases bench measures at the level that the tuning slope predicts in place of a last search run, goes to the
  400 MHz measuring run directly when the 600 MHz point predicts it, and lets later bands borrow the first band's
  operating point (doc/failures/phases-slow-sample-operating-point.md). Its CPU fell by 43%, and the judged spacing
  moved by 0.21 ps at most.
- The loop bench's transistor run has a 50 ns pre-roll in place of 100 ns, and its oscillator run a 280 ns settle
  in place of 300 ns (doc/failures/loop-transistor-run-time.md).
- The shared runs reach a bench's subfolders, so the spur fault takes the ring runs of the healthy spur bench.
- The ring top bench counts its 20 cycles from 40 ns of a 70 ns run in place of 100 ns of 150 ns, with the same
  period to 1e-6 at every corner.

The CI run of commit df33c8e on a clean clone then took 44.5 minutes: the rows 38 minutes and the faults 6. Every
row met before stayed met and the three missed rows kept their worst figures, apart from model_agreement at fast
(32.4% against 26.5%). The model bench at 125 °C took 13.9 minutes and the phases samples were all dispatched by
minute 16, but the machine ran with up to 13 processes on 8 cores through the first 25 minutes. Each run then took
up to a third more CPU than alone, so the range benches used 15.7 to 19.2 CPU minutes against 11.1 to 13.7 before,
and the spur benches 5.0 to 7.8 against 4.1 to 6.1. The loop benches still started 21 to 25 minutes in, because
signoff dispatches them after every phases, spur and model job, and their transistor runs set the end at minute 38.
The 30 minute aim is still missed; the open row bench-cpu-time keeps this run's figures.

## Third round

The CI run of commit 3745b3c took 43.8 minutes: the rows ended at 36.0 minutes and the faults took 7.3 more. Its
ngspice runs took 267 CPU minutes for signoff/pll.toml, the three ring runs of signoff/ring.toml about 24 and the
flow 13.5 on two threads, so about 305 CPU minutes had to fit on 8 cores, 38 minutes even without a gap. The wall
time is set by the total CPU, and the faults' tail by the spur fault, whose corners signoff runs two at a time and
whose chains each needed four or five held runs to find the null near -3.6 ns.

These changes were kept, each measured on its own bench against that run's shared runs:

- The spur bench solves three operating points of the pump alone at the lock voltage (its idle, UP and DN currents)
  and starts the offset search where the longer pulse cancels the idle current, when that current alone would
  drift VCTRL by over 100 µV a cycle. The second offset follows from the pulse's current on 27.6 pF. Under the pump
  sink fault each chain takes three held runs, and the bench 4.1 to 4.4 CPU minutes a corner against 5.8 to 7.3, with
  the fault's spur within 0.001 dB. The healthy figures did not move.
- The loop bench's oscillator run reads the VCTRL capacitance from its first sweep step, so the step after the sweep
  is gone (10 to 11% fewer time points), and the settling run lasts 2.5 µs with a 6 µs run as its fallback (16%
  fewer time points). The slow corner's lock moved from 1.18 to 1.20 µs, one reference cycle
  (doc/failures/loop-transistor-run-time.md).

These were measured and not kept:

| Change | CPU | Effect on the figures |
|---|---|---|
| Band table at 20 steps a cycle | 5% more, from more rejected steps | rms second difference 0.39 to 0.73% against 0.24 to 0.42% |
| Band table at 40 steps a cycle | fast codes 5% less, slow codes the same, the warm-up code 27% more | not run through the model |
| Band table at 125 °C read at the three levels only | table 36% fewer time points | levels 0.4 to 0.5% off, Kvco at N = 12 from -256 to -432 MHz/V, bw from 1.40 to 2.28 MHz |
| Settle run at 20 or 24 steps a cycle | 187 and 193 s against 209 s | settle correction 0.13 points off at fast, where N = 9 then took band 12 for 11 (bw 1.75 to 1.55 MHz) |
| Phases runs in a band already run, started from that run's solution | 4% less over 12 samples | spacing within 0.06 ps, but the saving lay within a run's own CPU spread |
| Phases measuring run at 75 steps a cycle | | spacing 0.23 ps off at fast sample 1 |
| Loop sweep visits of 12 ns, 16 ns apart | 6% fewer oscillator points | gain 1.6% and lock voltage 0.7 mV off |

The band table's operating point takes 630 to 760 Newton iterations at every code, because a singular matrix at an
extracted ring net starts gmin stepping, and its slow codes take their step from the truncation error, not from the
maximum step. A phases measuring run spends 2 to 2.5 s loading the netlist, 4.5 to 6 s on gmin stepping where its
operating point needs it (59 of 60 measuring runs at 400 MHz) and 8 to 10 s on a transient held at its maximum step.

The CI run of commit c59238a on a clean clone then took 41.1 minutes: the rows 36.4 minutes and the faults 4.2. Its
ngspice runs took 252 CPU minutes for signoff/pll.toml, 17 of them in the faults. Every figure matched that of
3745b3c apart from the slow corner's lock (1.20 µs). The loop benches still started 19 to 22 minutes in, after the
model bench's block runs at their corner, and set the end of the rows at minute 36. With about 289 CPU minutes in all,
the 30 minute aim needs about a fifth less CPU than the benches now take, and it stays open as bench-cpu-time.

The CI run of commit c19e396, which changed only documents and the model and flow time-outs, gave every value of
c59238a again in 35.5 minutes: the rows 31.1 minutes and the faults 3.9. The same benches took 219 ngspice CPU minutes
there against 252 in the run of c59238a, so the machine's own load moves the wall time by as much as this round of
cuts did.

## Fourth round: the settled band table

The band table now reads each code over whole periods at seven levels and moves every reading to its code's settled
VREG, and the loop bench's transistor run starts in lock once the oscillator run has given the lock voltage. Both
made CI longer. In the CI run of commit 2cfa204 on a clean clone the range bench took 23.4 to 27.8 CPU minutes a
corner (13.2 to 16.0 before), the spur bench 10.8 to 12.0 beside it, and the model bench's runs at slow, typical and
fast 8.5 to 9.3 once they took the range bench's table. The loop benches started 30 minutes into the run, against 19
to 22 before, and the run had not ended 36 minutes in, when this note was written. Single-bench runs gave the table
1.30 times its old CPU at slow, 1.35 at typical and 1.56 at fast, and the model bench no longer runs its 600 ns
settling run. The savings that the table's own runs still offer (7/16 and 9/16 of VDD over one period, tighter
windows for the first code of each run, one regulator operating point a code) were not measured. The bench
time-outs of range, model, loop and spur were raised to 40, 40, 50 and 30 minutes, because the old ones were set from
runs of the smaller table.

## Fifth round: the band table's runs

In the CI run of commit 2cfa204 the band table was the largest CPU item: four runs side by side at typical, slow
and fast, shared by the range and model benches, and again in the model bench at typical and fast at 125 °C, about 25
to 28 CPU minutes a table. Its first run (codes 0 to 7) cost most and set the range bench's wall time, because code 0
is sized for the slowest ring and the shortest time step and the low codes take more time steps than the high ones.

The figures below come from the extracted ring. The table was run alone through characterise.band_table on the
corner header and cells of that CI run (typical, and the model bench's typical at 125 °C), and the model bench with
`signoff sim signoff/pll.toml model --corner typical --at temp=125 -j 1`, on commits 04a7f06 (the runs' codes) and
99a0b55 (the levels at 125 °C). The machine was shared with other runs, so the time steps (ngspice's data rows) are
compared as well as the CPU seconds. Readings are the settled frequencies, compared code by code with the same CI
run.

These changes were kept:

- The codes are shared out among the four runs by an expected CPU per code, fitted to the time steps of every code
  in that CI run: codes 0 to 5, 6 to 12, 13 to 20 and 21 to 31. At typical the longest run fell from 13,792 to 10,914
  time steps, and the runs took 313, 347, 315 and 289 s of CPU. The table took 384 s of wall time against 518 and
  529 s for runs of eight codes at 20 and 24 steps a cycle, which need 3 to 4% fewer time steps. Codes 0 to 4 read
  exactly as before. The later codes, read on other time grids, moved by up to 0.12% (code 19 at 0.45 V) and by
  0.011% or less on average at each level, and the smoothness at the model's levels stayed at 0.121 to 0.142%.
- Where no range bench runs at the model bench's corner and temperature (typical and fast at 125 °C), the model
  bench reads the window's top level and the five levels from 5/8 to 3/8 of VDD, not the 0.3 V level. The middle
  level stays at VDD/2. At typical and 125 °C the table took 35,402 time steps against 39,538, the charge code stayed
  21 and c_vctrl read 112.7 fF against 114.1. Codes 0 to 23 moved by 0.07% or less, and the smoothness read 0.065%
  against 0.057%. Every N kept its band and pump code and its relock time of 2.03 µs, the lock voltage moved by 0.15%
  or less, Kvco by 0.11 to 1.26%, and bw_mhz by 0.73% at most.

These were measured and not kept:

| Change | Time steps | Effect on the table |
|---|---|---|
| 20 steps a cycle, typical | 4% fewer (40,057 against 41,701) | up to 0.075% at codes 14 to 26 and the model's levels, codes 24 to 31 about 0.05% low on average, smoothness 0.121 to 0.148% |
| 24 steps a cycle, typical | 3% fewer | up to 0.097% at codes 14 to 26, smoothness 0.120 to 0.151% |
| The five levels alone, typical at 125 °C | 21% fewer (31,313 against 39,538) | codes 1 to 5 up to 0.2% high at 5/8 of VDD, where the first level read takes the start's transient, codes 24 to 31 0.04 to 0.1% low, smoothness 0.075% against 0.057%, Kvco at N = 10 2.2% lower, bands and pump codes unchanged |

Most codes take their time step from the truncation error, not from the largest step, so a longer largest step
saves little. Leaving out the 0.3 V level lengthens the largest step by about 5%, because it follows the fastest
level read. At typical and 125 °C that reads codes 24 to 31 0.01 to 0.08% low (about 0.04% on average), and at 31.5
steps a cycle, the whole table's step, about half as low. That shift is still in the table.

## Whole run after these cuts

`.ci/run` on a clean clone of 2e6f2dd with an empty HOME took 52.4 minutes on 8 cores (rows 2682 s, faults 409 s),
still over the 45 minute bound. Besides the table changes above, the loop bench made no start run at any corner and
started its transistor run from the oscillator's early record, and the lock window, pump charge, VREG step and ring
runs were shorter. The range bench took 13.4 to 14.5 minutes of wall time against 16 to 17 in the CI run of
2cfa204, and the loop benches took 17.8, 13.9 and 21.8 minutes at typical, slow and fast against 32.0, 25.4 and 29.6.
They started 23 minutes into the rows, because signoff starts them after the model bench, whose main corners end
once the phases, spur and 125 °C model runs have had their turn. The fast corner's transistor run in lock, about 15
CPU minutes, now sets the end. Shortening it, or the work that runs ahead of the loop benches, is what is left.

## Sixth round: the chain, the spur searches and the CPU slots

These changes followed the CI run of 2e6f2dd:

- The model bench cold-starts the model for N = 8 to 12 side by side (5 to 7 s against 40 to 43 s).
- The loop bench's two lock visits open the oscillator sweep, so its early record ends at 316 ns in place of 350 ns
  at typical and fast, and the transistor run closes after a 30 ns pre-roll, 268 ns in place of 288 ns
  (doc/failures/loop-short-pre-roll-fb-period.md).
- The spur bench starts its rows from the nulls of that run and ends each search with one seven-cycle held run, and
  under the sink fault makes its first two search runs at once (doc/failures/spur-stale-null-offsets.md and
  spur-fault-search-time.md).
- Every bench but loop, logic and flow runs at nice 10, so that the loop benches' chain takes the cores it needs.
- The unit tests run beside the sign-off.

The CI run of 3868824 on a clean clone still took 52.4 minutes (rows 2742 s, faults 383 s), and its flow bench
failed (doc/failures/flow-make-jobserver.md). Its record showed why the cuts did not show: up to about 30 ngspice
processes ran on the 8 cores, and the same decks took a fifth to a quarter more CPU than in the run of 2e6f2dd (the
range bench 24.4 to 29.1 CPU minutes a corner against 20.9 to 25.3, the model bench at 125 °C 29.4 and 30.3
against 22.4 and 23.3). The phases samples ended 4 minutes later and the loop benches started 27 minutes in. In a
loop bench run beside a few other processes, the fast corner's band table and block runs had taken 24.4 CPU
minutes, against 35.6 in that CI run.

Since then each ngspice run of a bench at a lowered priority holds one of eight CPU slots of the sign-off run (lock
files beside the shared runs), and the loop bench, at the normal priority, never waits for one. The CI run of
83ff2ea on a clean clone took 44.9 minutes (rows 2377 s, faults 297 s), 5 s under the 45 minute bound. The range
bench took 20.3 to 24.6 CPU minutes a corner, the loop benches started 22 to 23 minutes in, and the fast one took
16.8 minutes, 4.6 to its early record and 12.2 for the transistor run in lock. The first slow phases samples waited
for slots behind the band tables and took up to 8.4 minutes, so a phases sample now has 18 minutes. The bound is met
without margin, and the 30 minute aim is not. What is left is the fast transistor run in lock (about 11.6 CPU
minutes) and the work that has to end before the loop benches can start.

## Run time that follows the speed of the machine

A clean clone of fb34507 took 42.8 minutes on one machine (rows 2277 s, faults 271 s) and 72.5 minutes on another of
the same kind with 8 cores (rows 3764 s, faults 561 s), with the same figures in every row. Each bench used 1.5 to 2.0
times the CPU minutes in the slower run (range 27.7 to 32.4 a corner against 19.0 to 20.8, the fast loop bench 37.7
against 19.1), so the cause is the speed of each core, not the order of the runs. On that second machine the clean
clone of 02d1480 took 72.0 minutes, and an hour later the clean clone of 1799f8f took 47.7 minutes (rows 2562 s,
faults 285 s, range 16.9 to 19.9 CPU minutes a corner). Both commits change only documents, and every row gave the
same figure. The speed of a core therefore changes from run to run on the same machine, and the CI time with it, by
up to 1.7 times. The 45 minute bound was missed in each of these three runs. No cut has been made for it yet. At the
slowest speed about two fifths of the CPU of the whole run would have to go, and the loop bench's fast transistor
run in lock alone took 18.2 minutes.
