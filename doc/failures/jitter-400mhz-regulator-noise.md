# Jitter at 400 MHz over the limit

The jitter row names no output frequency, but the jitter bench judged only N = 12. Run at N = 8 as well (commit
6f28bfe, on the circuits of 44ad093), it gave 14.95 ps at 400 MHz at the slow corner against the limit of 14 ps, with
the regulator at 14.05 ps, the ring at 4.34 ps and the filter at 2.32 ps (band 16, pump code 4, crossover 1.95 MHz).
At 600 MHz the same run gave 11.99 ps. Every figure here is an estimate of the jitter bench, extracted ring and
schematic blocks, from `signoff sim signoff/pll.toml jitter --corner slow`.

## Cause

VREG's noise frequency-modulates the ring through dF/dVREG (1.39 GHz/V on band 16), and the loop removes only the part
well below its 2 MHz crossover. The phase noise in radians is about the same at both ends of the range, but a radian
is 1.5 times more time at 400 MHz, so the lowest output frequency is the worst case of the row.

Hand `.noise` runs of the regulator and bandgap at band 17 at the slow corner, with ngspice's noise of each device and
each device's spectrum shaped by the loop at N = 8, split the regulator's share as follows (shares of its jitter
power, a hand estimate kept outside the project).

| Group | Share |
|---|---|
| Error amplifier: input pair, loads, mirrors | 44% |
| Bandgap core and its output mirror | 40% |
| String, XRIN and the tap filter resistor | 12% |
| Pass device, bias, tree and the rest | 3% |

The amplifier's noise is mostly thermal from 0.3 to 3 MHz, and VREG carries it doubled because the loop holds VREG at
twice the amplifier's input. The bandgap's share is its current noise, filtered by the 57 kHz input filter of the
string and still large from 100 kHz to 1 MHz.

## Attempts

The same hand estimate, scaled to 17.2 ps for the circuits of 44ad093, gave these figures for the regulator's share
at 400 MHz.

| Variant | Regulator's share |
|---|---|
| Circuits of 44ad093 | 17.2 ps |
| Bandgap core at four times its current and devices | 14.6 ps |
| Error amplifier at four times its current and widths, Miller capacitance four times | 14.2 ps |
| Both | 10.9 ps |
| Both, with the amplifier's Miller capacitance left at three units | 20.3 ps |
| Both, with a second tap filter capacitor | 9.4 ps |
| Both, with the input pair kept at 128u | 9.6 ps |
| Amplifier alone, input pair at 128u, divider at 250 kΩ a half | 12.55 ps |

1. Commit 8029f2b took both, with the input pair at 512u. The jitter bench gave 7.97 ps at 600 MHz (regulator 6.95
   ps), but the model bench at typical failed. The pair's gate capacitance put charge on feedback_half at enable that
   the 10 MΩ divider took 253 µs to drain, so VREG started 5.4% low and crept up through the calibration, and at N = 8
   the band that the logic chose no longer reached 400 MHz at its lock. The pair's gate leakage into the same divider
   also held VREG 2.6 to 4.4 mV low, up to 0.86 of a code step at the fast corner (regulator_static).
2. A second tap filter capacitor took the regulator's share down by another 1.5 ps, but regulator_settle at the slow
   corner gave 7.8 µs for the step from code 16 to 24, against 6.4 µs without it and the logic's 8 µs band wait. The
   filter draws its charge through the string from the 50 pF on IREF. It was not kept.
3. Commit b275c53 kept the input pair at 128u in moderate inversion, took the feedback divider down to 250 kΩ a half,
   so that it settles in about 6 µs, and shortened XRBOT by 0.2% to centre VREG again. The model bench at typical
   measured no creep, and the jitter bench gave 10.61 ps at 400 MHz (regulator 9.30 ps) and 7.15 ps at 600 MHz
   (commit 3563208). In the sign-off run of commit 3fc2911, though, the band runs' operating points failed at the fast
   corner, and later runs failed at typical with ngspice naming the bandgap's parallel bipolar transistors
   (doc/failures/band-run-fast-operating-point.md). Commit 5739a60 therefore keeps the regulator of b275c53 and the
   bandgap at one core branch of 6.25 µA, after which the range bench passes at every corner with no fallen
   operating point.

## Fix

The jitter bench estimates N = 8 and N = 12 and judges the worse. With the regulator of commit 5739a60 it gives
13.06 ps at 400 MHz (regulator 12.12 ps, ring 4.22 ps, filter 2.06 ps, band 17, pump code 4) and 9.21 ps at 600 MHz
(regulator 8.33 ps, band 25) at the slow corner (`signoff sim signoff/pll.toml jitter --corner slow` on the tree of
5739a60). VREG carries 235 nV/√Hz at 100 kHz and 13.2 nV/√Hz at 1 MHz on band 17, against 242 and 24.8 nV/√Hz on
band 16 before. The CI run of commit fb34507 gave the same jitter figures. The row is met with 0.94 ps to spare at 400 MHz, and the 11 ps stretch row is missed there. The
bandgap's current noise on the string is now the larger part of the regulator's share, about 58% of its jitter
power by the hand estimate, and the slow filter after the tap tree with its bypass (design review, case 44) is the
lever that is left.

The amplifier draws about 120 µA in place of 30 µA at typical. The regulator's supply rejection at 0.1 MHz is about
4 dB lower, because its loop gain there fell with the larger Miller capacitance (doc/runs/regulator.md).
