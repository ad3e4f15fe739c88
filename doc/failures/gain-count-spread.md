# Crossover spread over N from the gain count's chord

The calibration sets the pump code from the difference D of two 1024-cycle FB counts, taken with VCTRL preset to
3/8 and to 5/8 of VDD, as round(833 / D) - 1 clamped to 3..15. D is a chord of the band's tuning curve across
VDD/4, while the loop runs at the curve's slope where it locks. The aim is a crossover spread over N = 8 to 12 of
1.3 to 1 or less within each corner.

## What was seen

The model bench in the CI run of 2cfa204 (model with pll_ctrl, block measurements on the extracted ring and the
schematic blocks) gave these spreads of the crossover over N:

| Corner | Spread | Lowest crossover | Highest crossover |
|---|---|---|---|
| typical | 1.32 | 1.45 MHz (N = 12, band 21) | 1.92 MHz (N = 10, band 17) |
| slow (1.14 V, 125 C) | 1.18 | 1.67 MHz (N = 8) | 1.97 MHz (N = 9) |
| fast | 1.24 | 1.53 MHz (N = 11) | 1.91 MHz (N = 10) |
| typical, 125 C | 1.26 | 1.64 MHz (N = 9) | 2.07 MHz (N = 12) |
| fast, 125 C | 1.13 | 1.52 MHz (N = 11) | 1.72 MHz (N = 8) |

The typical corner misses the aim. Every row of the specification is met there (crossover 1 to 4 MHz, margin
61 degrees or more).

## Cause

At typical every N gets pump code 5 from a D of 139 to 148 counts (in the emulation below), but the loops lock
between 0.58 and 0.69 V, where the slope of the band differs. Expressed as the D that the slope at the lock would
give, the loops see 0.82 (N = 9 and 12, locked at 0.69 V) to 1.11 (N = 10, locked at 0.58 V) of the counted chord,
a ratio of 1.36. The code steps add to this or take from it, because one code is 17 to 20% of the current.

The regulator's creep also takes part. During the search VREG is still about 0.7% under its settled level, so the
search picks a band one code higher at N = 8, 9 and 12, whose lock lies near 0.69 V on the flattest part of the
curve. With the creep taken out of the typical set as a what-if, today's count gives a spread of 1.21.

## What was computed

`make gain-count GAIN_PARAMS="..."` (tools/gain_count.py, commit c2c1723) was run on the model bench's six parameter
sets of the CI run of 2cfa204 (build/signoff/pll/spec/model/CORNER/model.params of that run). The slow set at 125 C
is the slow set itself, because the slow corner already runs at 125 C. The tables come from the script alone,
without an ngspice or Icarus run.

For each set and N the script follows the calibration of pll_ctrl with the model's own equations:

- The band search counts 128 cycles at the measured middle preset, keeps each trial band that counts 128 or less
  and takes the nearer of the last two bands, the lower on a tie.
- VREG follows the model's regulator (string rise after enable, creep of each band step), with every band step
  settled after its 400-cycle hold.
- The ring frequency is read from the band table as the model's ring reads it. Each count integrates it over its
  window with the logic's holds and is rounded to the nearer whole edge.
- The presets 3/8, 1/2 and 5/8 of VDD sit at the set's measured taps. The new taps 7/16 and 9/16 sit halfway between
  them.
- The pump code follows round(K / D) - 1 with the logic's threshold compares and clamp. K is 833 scaled by the
  span and the count length over VDD/4 and 1024 cycles, so a straight tuning curve keeps its code.
- The loop is closed as the model bench does it, at the band's lock point and slope in the table, with the mean of
  the sink and source currents at the code. The filter is the set's fitted R1, C1, C2, R3 and C3.

For today's count this reproduces the model bench's band and pump code at 24 of the 25 points, its crossover within
0.3% and its margin within 0.2 degrees. At fast, N = 10, the count difference comes out 129 against the 128 or less
that gave the model code 6, the exact difference being 128.8, so the emulation gives code 5 there.

Every count can be one edge off, depending on the phase of FB at the window's ends. The second figure in each cell
below is the spread when any count of any N may be one off in either direction.

| Placement | Gain presets and rule | Count each |
|---|---|---|
| a | 3/8 and 5/8, today's chord | 1024 |
| b | 1/2 and 5/8, existing taps | 1024 |
| c | 7/16 and 9/16, two new taps | 2048 |
| d | 3/8, 1/2 and 5/8, slope of the parabola through the three counts where the count equals its length (the lock) | 1024 |
| e | 3/8 and 1/2 or 1/2 and 5/8, the half on the lock's side by the band count | 1024 |
| f | as d | 2048 |
| slope | slope at the lock point itself, no count (reference) | |

Placement d takes D + 4 (c_low + c_high - 2 c_mid)(C - c_mid) / D in place of D, where C is the count length and
c_low, c_mid and c_high are the three counts.

## Result

Crossover spread over N = 8 to 12, with any count one off in parentheses:

| Set | a | b | c | d | e | f | slope |
|---|---|---|---|---|---|---|---|
| typical | 1.325 (1.325) | 1.331 (1.509) | 1.325 (1.530) | 1.100 (1.151) | 1.342 (1.342) | 1.110 (1.110) | 1.126 (1.126) |
| slow | 1.178 (1.187) | 1.030 (1.030) | 1.169 (1.169) | 1.030 (1.030) | 1.030 (1.030) | 1.030 (1.030) | 1.169 (1.169) |
| fast | 1.215 (1.243) | 1.198 (1.226) | 1.123 (1.148) | 1.115 (1.182) | 1.199 (1.219) | 1.115 (1.115) | 1.115 (1.115) |
| typical, 125 C | 1.262 (1.456) | 1.266 (1.266) | 1.262 (1.262) | 1.065 (1.256) | 1.390 (1.390) | 1.065 (1.065) | 1.065 (1.065) |
| slow, 125 C | 1.178 (1.187) | 1.030 (1.030) | 1.169 (1.169) | 1.030 (1.030) | 1.030 (1.030) | 1.030 (1.030) | 1.169 (1.169) |
| fast, 125 C | 1.134 (1.134) | 1.109 (1.286) | 1.138 (1.138) | 1.175 (1.175) | 1.509 (1.549) | 1.175 (1.175) | 1.036 (1.036) |

Worst over the six sets, against the specification's loop bandwidth (1 to 4 MHz) and phase margin (50 degrees or
more) rows:

| Placement | Largest spread | With a count one off | Crossover | Highest -3 dB bandwidth | Least margin |
|---|---|---|---|---|---|
| a | 1.325 | 1.456 | 1.45 to 2.07 MHz | 3.34 MHz | 58.1 deg |
| b | 1.331 | 1.509 | 1.67 to 2.40 MHz | 4.02 MHz | 59.3 deg |
| c | 1.325 | 1.530 | 1.45 to 2.07 MHz | 3.34 MHz | 59.0 deg |
| d | 1.175 | 1.256 | 1.52 to 1.99 MHz | 3.19 MHz | 58.5 deg |
| e | 1.509 | 1.549 | 1.30 to 1.99 MHz | 3.19 MHz | 56.6 deg |
| f | 1.175 | 1.175 | 1.52 to 1.99 MHz | 3.19 MHz | 58.5 deg |
| slope | 1.169 | 1.169 | 1.62 to 1.94 MHz | 3.09 MHz | 58.7 deg |

Placements d and f meet 1.3 to 1 at every corner, with or without a count one off, and keep the bandwidth and
margin rows. Every other count misses at typical. Placement d needs no new tap and one more count. Placement f, at
twice the count time, is not moved by a count one off.

A shorter chord (b, c) does not help, because it is still centred on a fixed level while the locks spread over
0.58 to 0.72 V. Placement b also raises the -3 dB bandwidth to 4.02 MHz at typical and 125 C. Placement e depends
on a 128-cycle count of 0.8% resolution that the creep biases, so it counts the wrong half at fast and 125 C
(N = 12), where it gives 1.509. Even the slope at the lock itself leaves 1.17 at slow, from the code steps alone.

Placement d reads the lock where the ring runs during the counts, with VREG still about 0.6% low, while the model
bench judges the loop at the settled band table. With the creep taken out of the five distinct sets as a what-if
(`tools/gain_count.py --without-creep`), d and f give 1.262 at worst (typical) and today's count 1.228 (typical,
125 C), so d keeps the aim in both cases but with less margin without the creep.

## Status

The case stays open. The logic, the charge pump and the model bench's calibration are unchanged, so the model
bench still gives 1.32 at typical. Building d needs a third count and preset step in pll_ctrl, the new pump code
rule in the logic bench, the spur bench's and the jitter bench's count emulation, and a new model bench run at every
corner. The model and the charge pump need no change, because the pump already has its three taps.

You can remake the tables from any model bench run with `make gain-count`, which reads
build/signoff/pll/spec/model/*/model.params unless GAIN_PARAMS names other sets.
