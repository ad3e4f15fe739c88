# Spur bench offset search under the pump fault

In the rows the spur bench starts each chain's offset search at the null recorded for its corner and N, and that
first run is recorded at full length (seven cycles) and ends the search. When the pump's idle current alone would
drift VCTRL by over 100 µV a cycle, as under the planted pump fault (the base sink unit drained into VOUT), the
search starts instead from the offset whose longer DN pulse cancels that current, and that start is not trusted.

## What was seen

Each fault chain then made three held runs one after another: five cycles at the moved start, five after the step
from the pump's pulse slope, and a full-length run after the secant. In the CI run of 2e6f2dd the held runs of a
fault corner took 3.2 to 3.6 minutes of wall time (from the pump runs to the end of the bench, read from the run
folders' file times), and the three corners, two at a time, took 6.75 minutes. That fault check sets the time of the
whole CI run's fault stage.

The records of that run show that the null always lay beyond the moved start, in the direction of the move, and that
the drift was a line in the offset. The slope through the first two runs of each chain matched the slope through the
last two to within 0.8 percent.

| corner | N | moved start (ps) | null (ps) | null beyond the start, in % of the move | drift at the start (µV a cycle) |
|---|---|---|---|---|---|
| typical | 12 | -3334.98 | -3643.09 | 9.1 | -419.3 |
| typical | 8 | -3318.27 | -3626.64 | 9.2 | -419.1 |
| slow | 12 | -3289.98 | -3537.27 | 7.4 | -267.3 |
| slow | 8 | -3958.10 | -4239.28 | 7.0 | -254.7 |
| fast | 12 | -3318.37 | -3674.12 | 10.6 | -613.8 |
| fast | 8 | -3238.19 | -3625.86 | 11.8 | -649.2 |

## Fix

A moved start now makes its first two search runs at once, five cycles each, in folders of their own (held_n12_1
and held_n12_2 under the chain's folder), the second 9.5 percent of the move further on. The search then goes on
from the secant of the pair. The run at the secant is recorded at full length when the nearer drift of the pair lies
within 100 µV a cycle, the rule that already marks a run after a near drift. A run of the pair within 1 µV a cycle
ends the search there, and its ripple then comes from one full-length run at that offset. The search keeps its limit
of six runs, and fails when it never gets within 1 µV a cycle, on a drift that is not a number, or on a failed run.

The fraction of 9.5 percent is the middle of the 7.0 to 11.8 percent on record. With the slopes read from the CI
run, the second run would drift by +16, +14, +76, +91 and -66 µV a cycle at the first five chains of the table, so
their secant run is the last. At fast, N = 8, it would drift by about -127 µV a cycle, so that chain makes one
five-cycle search run more. No fixed fraction brings all six chains within 100 µV a cycle, because slow, N = 8 and
fast, N = 8 lie at the two ends of the range with the shallowest and a steep slope.

A chain with a moved start runs two ngspice processes during its pair, so a corner runs at most four. In the rows and
in the ring-held loop, whose start is not moved by the pump, the search is unchanged.

## Runs

The fault at slow was run on a copy of the tracked files of commit 4a0b54f with the fault's patch applied (`signoff
sim signoff/pll.toml spur --corner slow -j 1 --out build/sim-spur-fault-slow`, extracted ring, other blocks
schematic). The commits after it up to 24811cf change only comments, tests and notes. The bench's tuning runs were not
shared with a rows run, so the bench took 3.39 minutes of wall time and 8.42 CPU minutes in all, of which the held
runs took 2.0 minutes and 5.78 CPU minutes.

| slow, pump fault | N = 12, CI run of 2e6f2dd | N = 12, 4a0b54f | N = 8, CI run of 2e6f2dd | N = 8, 4a0b54f |
|---|---|---|---|---|
| held runs | 3, one after another | 3, the first two at once | 3, one after another | 3, the first two at once |
| drift at the start (µV a cycle) | -267.3 | -268.3 | -254.7 | -255.9 |
| drift at the second run (µV a cycle) | -28.0 | +75.7 | -25.5 | +90.0 |
| offset found (ps) | -3537.27 | -3537.13 | -4239.28 | -4239.02 |
| residual drift (µV a cycle) | +0.047 | -0.105 | +0.055 | -0.183 |
| spur (dBc) | -18.59 | -18.57 | -19.59 | -19.58 |
| held runs' wall time (minutes) | 3.47 for the corner | 2.00 for the corner | | |
| held runs' CPU (minutes) | 6.12 for the corner | 5.78 for the corner | | |

The fault is still caught, with ref_spur_dbc at -18.57 dBc against the -35 dBc limit. The start moved by 0.85 and
1.31 ps from the CI run because the recorded nulls were renewed after it, and the final run now lasts seven cycles
in place of eight. Note that the five-cycle runs took 53 to 58 CPU seconds here against 48 to 50 in the CI run, on a
machine shared with other runs.

The fault at fast was run the same way (`--corner fast`, `--out build/sim-spur-fault-fast`, commit 527ed83). As
expected from the CI run, N = 12 ended with its secant run, while N = 8 read -129.1 µV a cycle at its second run and
so made a five-cycle secant run. That run read +0.955 µV a cycle, within the tolerance, and a seven-cycle run at the
same offset gave the ripple, four held runs in three steps.

| fast, pump fault | N = 12, CI run of 2e6f2dd | N = 12, 527ed83 | N = 8, CI run of 2e6f2dd | N = 8, 527ed83 |
|---|---|---|---|---|
| held runs | 3 | 3 | 3 | 4 |
| drift at the start (µV a cycle) | -613.8 | -615.6 | -649.2 | -650.3 |
| drift at the second run (µV a cycle) | +60.9 | -67.7 | +41.0 | -129.1 |
| offset found (ps) | -3674.12 | -3674.20 | -3625.86 | -3626.61 |
| residual drift (µV a cycle) | -0.048 | +0.089 | -0.306 | +0.955 |
| spur (dBc) | -17.28 | -17.27 | -19.28 | -19.28 |
| held runs' wall time (minutes) | 3.19 for the corner | 2.88 for the corner | | |
| held runs' CPU (minutes) | 6.12 for the corner | 6.53 for the corner | | |

The whole bench took 4.69 minutes of wall time and 10.06 CPU minutes, with ref_spur_dbc at -17.27 dBc, so the fault
is caught at fast too. With typical and slow ending after two steps and fast after three, the fault's three corners,
two at a time, should take about 5 minutes of held runs in place of 6.75. That estimate assumes the cores are free
for eight ngspice processes while both corners of the first pair run their pairs, which a whole sign-off run was not
used to check.

The rows at typical were run at commit cbb1794 (`signoff sim signoff/pll.toml spur --corner typical -j 1 --out
build/sim-spur-typical`, extracted ring, other blocks schematic) and again on the tracked files of e8e8681, side by
side. Each chain made one held run of seven cycles, at +35.51 and +39.90 ps with +0.061 and +0.158 µV a cycle, and
every figure matched between the two, with ref_spur_dbc at -57.47 dBc. The bench took 3.10 minutes of wall time and
5.55 CPU minutes at cbb1794, and 2.71 minutes and 5.27 CPU minutes at e8e8681.
