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
