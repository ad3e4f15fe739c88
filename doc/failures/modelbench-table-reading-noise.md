# Band table points read a few tenths of a percent apart from run to run

Across the 32 codes the frequencies at one VCTRL level should form a smooth curve, since the codes step VREG
geometrically. The measure of that is the rms second difference of the logarithm of frequency across codes, which the
model bench now prints at each level of the model's table and as the worst (table_smoothness_pct). A noiseless table
does not read zero, because the ring's VREG sensitivity falls from about 3.7 at code 0 to 2.2 at code 31 and the step
from code to code shrinks with it. That bend alone gives about 0.1% on the extracted ring.

## What was seen

The band table used to read one period of PH0 at each level, two cycles after each code started from its operating
point and half a cycle after each VCTRL step. Its second difference was 0.23 to 0.73% per level in the five-level
table of a typical loop bench run on old bench code, and 0.32 to 0.67% in the three-level table of the next run
(`signoff sim -j 1 signoff/pll.toml loop --corner typical`, schematic). On the tree of commit 25caaa9 the range
bench's five-level table read 0.24 to 0.42% at typical and 0.22 to 0.45% at slow (`signoff sim signoff/pll.toml range
--corner CORNER -j 1`, extracted ring).

The spread reached the model's figures in two ways. The lock point's Kvco came from a 0.15 V segment, so 0.5% on each
end moved it by about 12%. The gain count compares the 3/8 and 5/8 levels, so the model's count difference moved by
about 6% and the pump code by one where the count lay near a rounding step. Moving the model's table from five levels
to three drew the spread afresh: at the typical corner the pump codes at N = 8, 11 and 12 moved by one, and the
crossover at N = 9 moved from 2.09 to 1.41 MHz with the same band and code.

## Cause

Hand-run decks of regulator, extracted ring, buffers and phase loads at typical (band 20, VCTRL 0.6 V, the corner
header of the range bench on 25caaa9) separated four parts.

| Part | Size | How it was seen |
|---|---|---|
| Regulator still recovering from the held ring's current | table 1.6% fast at band 20 | VREG 5.3 mV above its settled level while the table reads (failure note "Band table reads the ring before the regulator settles") |
| First period after the start | about 4% fast | periods of PH0 from the operating point: 615.5 MHz, then 588.8 MHz |
| First period after a VCTRL step | 0.28% fast when it starts a third of a cycle after the step, settled from about 0.8 of a cycle | periods of PH0 around a step from 0.6 to 0.675 V |
| Interpolated crossing of PH0 | 0.074% rms from period to period | 20 periods at a held VCTRL, against 0.018% for the ring's differential N0 - N4 crossing in the same run |

A single period of PH0 therefore scatters by about 0.07% even on a settled ring, and a reading within a few cycles
of the start or a step adds the transients above.

## Fix

The band table reads each code over whole periods of the N0 - N4 crossing, from its first crossing after the
window opens: two periods at the five levels from 5/8 to 3/8 of VDD (0.75, 0.675, 0.6, 0.525 and 0.45 V at 1.2 V),
one period at the window's ends (VDD - 0.3 V and 0.3 V), which only the range bench uses. Each window opens half a
cycle after its VCTRL step, and the first opens 1.5 cycles after the start. The warm-up code ahead of each run is read
at VDD/2 only, over one period. Every reading is then moved to its code's settled VREG, as the failure note "Band
table reads the ring before the regulator settles" describes, and the model takes the five levels from 5/8 to 3/8 of
VDD.

| Figure, extracted ring | Before (25caaa9) | After |
|---|---|---|
| Second difference, typical, model's levels | 0.28 to 0.42% (0.75, 0.6, 0.45 V) | 0.121 to 0.141% (0.45 to 0.75 V) |
| Its scatter about the mean bend, typical | | 0.061 to 0.069% |
| Second difference, slow, model's levels | 0.26 to 0.45% (0.7125, 0.57, 0.4275 V) | 0.079 to 0.104% (0.4275 to 0.7125 V) |
| Second difference, fast, model's levels | 0.26 to 0.60% (0.7875, 0.63, 0.4725 V) | 0.138 to 0.159% (0.4725 to 0.7875 V) |

The "after" figures come from `signoff sim signoff/pll.toml model --corner CORNER -j 1 --out build/sim-model-CORNER`
on commit 00c3dcd (at fast with `--at temp=-40`), the "before" figures from the range bench's table on 25caaa9 at the
same corners.

The VCTRL charge step deck starts its code on the settled regulator as well, so its windows, which are whole periods
of the table's frequency, hold whole periods of the running ring. A change of 1.5 parts per million in that period
had moved c_vctrl by 1.6% on the old tree (code 20 at typical, 122.3 fF against 120.6 fF), so c_vctrl keeps a spread
of a few percent from the time grid alone.

## What it costs

Seven levels over whole periods cost more than five single periods.

| Corner | 25caaa9, range bench | 00c3dcd | Ratio |
|---|---|---|---|
| slow, range bench, back to back | 12.9 CPU minutes | 16.8 | 1.30 |
| fast, model bench's table against a range bench run just after it | 16.4 | 25.5 | 1.56 |
| typical, model bench's table against the range bench at the start of the session | 15.9 | 21.5 | 1.35 |

Each figure counts the four table runs, the regulator runs (1.0 to 1.3 minutes) and the charge step, through
`signoff sim ... -j 1` with other work on the machine. The model bench no longer runs its 600 ns settling run on one
band (2.5 to 2.6 CPU minutes a run in the failure note "Model bench above its CPU aim"), which the table's correction
replaces, so a corner's table and correction together cost 1.1 to 1.35 times what they did. The case stays open on
CPU at the fast corner.
