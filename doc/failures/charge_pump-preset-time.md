# Preset settling of the filter capacitor above 1 us

VOUT reaches the preset level within a few ns, but the 25 pF capacitor behind R1 settles more slowly. R1 x C1 alone
is 315 ns, so even a source of zero resistance needs 1.29 us to settle a 0.6 V step to 10 mV. The divider (1.2 kOhm
at the 1/2 tap), the tap switch and the output switch together make a source of 1.9 to 2.4 kOhm at the typical
corner and up to 6.3 kOhm at mid-supply at the slow corner and -40 C, where both switches conduct poorly (a hand-run
DC deck of the pump at commit 2287cbd, 10 uA drawn from VOUT).

benches/charge_pump_preset.sp times the capacitor to 10 mV from an empty filter at each level, and for the two steps
that the logic makes while it holds the preset for 100 cycles (2 us): 3/8 to 5/8 of VDD before the second gain
count, and 5/8 to 1/2 before the loop closes. The figures come from
`signoff sim runs/long.toml charge_pump_preset --corner X -j 1` on the schematic, with `--at temp=-40` for the slow
corner at -40 C. The first set is from commit b49cd48, with the 8u/16u output switch, and the second from commit
2287cbd, with the 4u/8u switch and its dummies (the note on the preset kick).

| Corner | From empty, b49cd48 | From empty, 2287cbd | 3/8 to 5/8, b49cd48 | 3/8 to 5/8, 2287cbd | 5/8 to 1/2, b49cd48 | 5/8 to 1/2, 2287cbd |
|---|---|---|---|---|---|---|
| typical | 1.36 to 1.57 us | 1.38 to 1.60 us | 1.23 us | 1.25 us | 0.99 us | 1.02 us |
| slow | 1.67 to 1.94 us | 1.71 to 1.99 us | 1.52 us | 1.55 us | 1.23 us | 1.27 us |
| fast | 1.10 to 1.25 us | 1.11 to 1.27 us | 0.99 us | 1.00 us | 0.80 us | 0.81 us |
| slow, -40 C | 1.64 to 2.10 us | 1.70 to 2.28 us | 1.53 us | 1.58 us | 1.47 us | 1.56 us |

The slowest step that the logic makes now takes 1.55 us at the slow corner and 1.58 us at the slow corner and
-40 C, so the 2 us hold leaves a margin of 29% and 27%. The preset from an empty filter needs up to 2.28 us, but the
logic holds the first preset through the 10 us start wait and the band search.

The target of about 1 us is left missed. If the loop needs a faster preset, you can start the gain count with the
residual error, which is under 100 mV at 1 us from an empty filter at every corner (98 mV at the slow corner and
-40 C).
