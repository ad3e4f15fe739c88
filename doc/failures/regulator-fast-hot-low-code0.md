# Regulator above its tap at the bottom codes, fast and hot at low supply

benches/regulator_static.sp at the fast-hot-low crossing (ff, 125 °C, 1.14 V, passives bcs, schematic,
`signoff sim runs/crossings.toml regulator_static --corner fast --at temp=125 --at vdd=1.14 -j 1`) puts VREG 5.61 mV
above its tap at code 0, which is 0.51 of a code step (the string's ratio of 1.0218 gives 11.1 mV at 0.508 V). The
error falls steadily with the code, 2.37 mV at code 7, 0.50 mV at code 16 and 0.10 mV at code 31, while the load
current rises from 0.53 mA to about 6 mA. The same bench gives -3.23 mV at code 0 at the typical corner, -3.34 mV at
the slow-cold crossing and -3.46 mV at the fast-wcs crossing (ff, -40 °C, 1.26 V), all with the opposite sign.

The error appears only where fast, hot devices meet the low supply and the lightest load, so the pass device most
likely cannot be shut far enough. The 400 µm wide, 0.13 µm long pass PMOS leaks in weak inversion at 125 °C on the
fast process, and the amplifier's cascoded output stops about 0.2 V below VDD, so at code 0 the gate cannot rise far
enough to hold the current to the 0.53 mA that the ring draws. The pass gate voltage is not printed by the bench,
so this is not yet confirmed.

The miss costs little. Code 0 runs about 1.7% faster than planned (the ring moves by about 1.5 times the relative
change of VREG), and the lowest band at the fast corner is at 253.8 MHz where the range needs at most 400 MHz.

The proposed fix is to lengthen the pass device (0.13 µm to about 0.2 µm, with the width raised to keep 6 mA at
0.15 V of headroom at the slow corner), or to give the amplifier's output an uncascoded path to VDD for the lowest
codes. Either change must be checked again with the regulator_static, regulator_noise and regulator_settle benches
at the three corners, and then with the range and jitter benches. circuits/ was not changed here.

## With the bandgap connected

After the string was fed from the bandgap (commit 972b504), `make crossing.regulator_static.fast-hot-low` gives 9.48
mV above the 0.508 V target at code 0, 0.86 of a code step, then 3.28 mV at code 16 and 1.69 mV at code 31 (schematic,
doc/runs/crossings/regulator_static.fast-hot-low.txt). The miss is larger than before.

A hand run of the same deck at code 0 (kept under build/ only) confirms the cause. The pass gate sits at 0.864 V with
VDD at 1.14 V, and the output cascode's source at 0.924 V, so the output stage has run out of swing 0.28 V below VDD.
The amplifier's inputs then stand 4.24 mV apart (feedback 0.2597 V against the tap's 0.2554 V), which is 8.5 mV at
VREG. The tap itself is 1.4 mV (2.9 mV at VREG) over its nominal value, the bandgap's spread and the tap tree's
leakage into the string when hot (doc/failures/reference-vreg-absolute-spread.md), and the feedback divider takes 1.9
mV off. With the load lightened to 100 kΩ the pass device's leak alone holds VREG at 0.709 V with the gate at 1.088 V.

The fix proposed above, an output stage that reaches closer to VDD or a pass device that leaks less, stands. It
belongs to the regulator's redesign for supply rejection.

## Fix

Commit a8e4e6a gives VREG a minimum load instead of a new output stage. XRMIN, an rppd of 2.5 kΩ from VREG to ground,
draws about 0.2 mA at code 0, so at this crossing the pass device carries about 0.75 mA where the ring alone takes
0.53 mA. The gate then sits lower, further from the end of the output stage's swing. A hand run of the bench's deck at
the crossing (kept under build/ only) puts the pass gate at 0.842 V against 0.864 V before, with the output cascode's
source at 0.911 V. The resistor draws 0.4 mA at code 31, which is 7 percent of the 6 mA that the pass device was sized
for, and the slow corner keeps its headroom there (doc/runs/regulator.md). It is 4 µm wide and 38 µm long so that it
carries that 0.4 mA. The same commit lengthens every resistor of the string by 0.43 percent, which centres VREG
between the slow and fast corners.

`make crossing.regulator_static.CROSSING` on the circuits of a8e4e6a gives these figures (schematic,
doc/runs/crossings.md). A code step is 11.1 mV at code 0 and 21.6 mV at code 31.

| Crossing | Error at code 0 | Largest error | Largest share of a code step | Largest share at 972b504 |
|---|---|---|---|---|
| typical | -2.39 mV | -4.73 mV at code 31 | 0.22, at code 31 | 0.04 |
| slow-cold | +1.99 mV | +3.51 mV at code 31 | 0.18, at code 0 | 0.48 |
| fast-hot-low | +4.25 mV | +4.25 mV at code 0 | 0.38, at code 0 | 0.86 |
| slow-bcs | +0.12 mV | -3.42 mV at code 31 | 0.16, at code 31 | 0.26 |
| fast-wcs | -3.59 mV | -5.55 mV at code 31 | 0.32, at code 0 | 0.15 |

Code 0 at fast-hot-low is now within half a code step, and so is every code at every crossing. The output cascode
still stands only 69 mV above the pass gate there, so the margin at this crossing rests on the minimum load. The
locked corners are closer to the limit than the crossings, with 0.45 of a step at slow and 0.47 at fast, both at code
0.

The minimum load costs supply current, because it is load drawn through the pass device. At typical it adds 204 µA at
code 0, 288 µA at code 16 and 398 µA at code 31, which is 0.24, 0.35 and 0.48 mW at 1.2 V. Over the crossings it adds
264 to 315 µA at code 16. The regulator and bandgap together draw 422.7 µA at code 16 at typical, against 134.9 µA
before.
