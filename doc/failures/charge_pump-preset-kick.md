# VCTRL kicked by up to 57 mV when the preset opened

The preset connects VOUT to a tap of a resistor string (3/8, 1/2 or 5/8 of VDD) through a T-switch: a tap switch,
a middle node (preset_mid) and an output switch next to VOUT, with a park switch that ties the middle node to the
idle node outside preset. In the logic PRESET falls and EN rises on the same reference edge, so the preset bench
(benches/charge_pump_preset.sp) releases the preset the same way. It reads VCTRL 3 ns and 50 ns after the edge and
its largest move within those 50 ns, against VCTRL 1 ns before the edge. It releases each level after a preset from
an empty filter, and VDD/2 once more after the 3/8 and 5/8 holds as the logic makes them (the centre release).

## What was seen

The bench at commit b49cd48 (the first with the release), run as
`signoff sim runs/long.toml charge_pump_preset --corner X -j 1`, gave the following on the schematic. The slow
corner at -40 °C was run with `--at temp=-40`.

| Corner | Centre, 3 ns | Centre, 50 ns | Largest move, any level |
|---|---|---|---|
| typical | +38.6 mV | +3.6 mV | 56.5 mV (5/8) |
| slow | +37.6 mV | +3.4 mV | 55.8 mV (5/8) |
| fast | +35.2 mV | +3.3 mV | 56.7 mV (5/8) |
| slow, -40 °C | +17.6 mV | +1.8 mV | 36.4 mV (5/8) |

The loop bench saw the same step as a 44 mV rise within 3 ns (the note on model agreement).

## Cause

A hand-run deck of the pump, bandgap and filter at typical, released from a settled VDD/2 preset at commit b49cd48,
showed the order of the edges. The footer of the string took its gate from PRESET and was off within 0.2 ns. The
160 µm header and the PMOS half of the output switch both hung on preset_b, a minimum inverter that needed 3 ns to
rise under that load. The string was pulled up to VDD (its bottom rose 0.97 V and the 1/2 tap 0.39 V within 1 ns)
while the PMOS half still conducted, and VOUT rose 86 mV within 1 ns. The switch's own channel charge was a small
part.

With the output switch opened first and the string stopped later (a hand-run variant of the same circuit, not
kept), VCTRL still moved +5.3 mV at 1.5 ns and -12.0 mV at 10 ns, through two other paths into the replica.

1. The tap switch stayed closed, so the string's jump at its own turn-off reached the idle node through the middle
   node and the park switch (idle +38 mV at 3 ns).
2. EN rising started both current arrays on the same edge. Charging the unit gates pulled nbias down 100 mV and
   pbias up 127 mV for about 30 ns, so the replica's tails sagged.

The replica's input pair couples both onto VOUT through its gate capacitance. With EN held low the same variant
moved VCTRL by 3.3 mV at most.

## Fix

The release now runs in three steps, and a preset starts in the reverse order.

| Step | Time after PRESET falls (typical) | What moves |
|---|---|---|
| 1 | at once | The output switch opens (NAND of PRESET and preset_late) |
| 2 | about 1 ns | The tap switches open (gated by tap_on) and the park switch closes |
| 3 | about 2.5 ns | The header and footer stop the string (preset_late), with a 4u/2u driver on the header |

The output switch is 4u/8u, 0.7 kΩ at mid-supply at typical and 2.9 kΩ at slow and -40 °C, small beside R1
(12.6 kΩ). Dummies of half its size are shorted to VOUT and driven in antiphase, and the PMOS dummy sits in the
switch's well at preset_mid.

The arrays run through preset and through the delay after it (on for EN or PRESET or preset_late), so the release
edge does not start them. With EN low outside preset they stop as before, so the standby leakage path is unchanged.
During preset the pump now draws its code current through the idle branch as well (88 µA more at code 15 and the
slow corner).

## Result

The bench at commit 2287cbd, same commands, on the schematic:

| Corner | Centre, 3 ns | Centre, 50 ns | Largest move, any level |
|---|---|---|---|
| typical | +0.73 mV | +0.03 mV | 1.34 mV (3/8) |
| slow | +0.50 mV | +0.04 mV | 1.07 mV (3/8) |
| fast | +1.04 mV | +0.04 mV | 1.69 mV (3/8) |
| slow, -40 °C | +0.37 mV | +0.10 mV | 1.09 mV (3/8) |

Every figure is inside the 5 mV goal. Three switch widths were run at typical on the same circuit (dummies always
half the switch). The narrowest ones kick less but stretch the preset, and the 2u/4u switch needed 1.78 µs for the
centre step at slow and -40 °C, inside the logic's 2 µs hold by only 12%.

| Output switch | Largest move, any level | 3/8 to 5/8 step | 5/8 to 1/2 step |
|---|---|---|---|
| 1u/2u | 0.16 mV | 1.40 µs | 1.19 µs |
| 2u/4u | 0.38 mV | 1.30 µs | 1.07 µs |
| 4u/8u | 1.34 mV | 1.25 µs | 1.02 µs |

The DC bench (`signoff sim runs/long.toml charge_pump_dc --corner slow -j 1`) gives the same pump currents at every
code within 0.003% before (commit b49cd48) and after (commit 2287cbd). The leakage into VOUT with EN low at 125 °C
reads 55 pA at 0.3 V and -93 pA at the top of the window, against 56 pA and -86 pA before. The settling times are
in the note on preset settling.

## What remains

EN rising alone, as it does on leaving standby, still starts the arrays and pulls the bias lines. A hand-run deck of
the pump, bandgap and filter at typical (commit a16e2cd, PRESET held low) moved VCTRL +5.8 mV at 2 ns and -8.1 mV at
10 ns, while nbias fell 97 mV and pbias rose 121 mV. The preset bench does not measure that case.
