# Connected reference

The bandgap now feeds the regulator's string and the pump's reference. This record gives the figures of the regulator,
the pump and the bandgap before and after that connection at the three corners and at the slow-cold crossing (ss, 1.14
V, -40 °C, passives wcs), then the band's drift over temperature and the crossings of the two fed blocks.

Every figure below comes from the schematic (circuits/ with their estimated wire loads), except the ring's frequencies
in the temperature section, which come from the extracted ring (capacitance only). "After" is commit 972b504, the tree
with the bandgap connected. "Before" is commit 2d0cd3f, the tree just before it, run from its own checkout. Each
figure was written by `signoff sim runs/long.toml BENCH --corner C -j 1` with C typical, slow and fast, and by
`signoff sim runs/long.toml BENCH --corner slow --at temp=-40 -j 1` for the slow-cold column, with BENCH bandgap,
regulator_static, charge_pump_dc or charge_pump_preset as each table names. Each run took 4 to 95 seconds.

## How it is connected

circuits/pll.sp places the bandgap beside the regulator and enables it from EN_REG. IREF_STRING enters the regulator's
IREF port, runs through XRIN into the top of the 32-tap rppd string and down to VSS through the enable footer. The
bandgap makes that current as a voltage over its own rppd, so every tap is V_BG times a ratio of rppd resistors, with
code 0 at 0.254 V and 1.0218 a code, and the error amplifier holds VREG/2 on the chosen tap. VREG is then 0.508 V at
code 0 and 0.991 V at code 31 at every supply. IREF_PUMP enters the pump's IREF port and runs through XRin into the
reference diode XMNref, in place of the (VDD - VGS)/Rref resistor, so the pump's 6.25 µA unit is a fixed share of
V_BG/R. R1 of the filter is rppd as well, so Icp·R1 is a constant times V_BG. VBG is left open.
strobe/decks.top_instances() adds the bandgap to every deck that asks for the regulator or the pump, and a deck that
places either by hand takes one from strobe/decks.reference().

| Bandgap port | Typical | Over the corners | Goes to | Sets |
|---|---|---|---|---|
| IREF_STRING | 12.53 µA | 11.25 to 13.99 µA | regulator IREF, through XRIN to tap 31 | every tap, so VREG at each code |
| IREF_PUMP | 25.07 µA | 22.47 to 28.02 µA | charge_pump IREF, through XRin to XMNref | the pump's unit current and so Icp at every code |
| VBG | 0.6017 V | 0.5990 to 0.6076 V | nothing | unbuffered, gates only |
| EN | | | from EN_REG | the bandgap runs whenever the regulator does |

The output figures are those of the bandgap bench (`bandgap`) after the connection. Its figures are the same to the
last digit before and after, because the block did not change.

## VREG at codes 0, 16 and 31

regulator_static loads VREG with the ring's current law at each code. Before the connection each target was a fraction
of VDD (0.446·VDD at code 0). After it every target is 0.508·1.0218^code V, whatever the supply.

| Corner | Code 0 before | Code 0 after | Code 16 before | Code 16 after | Code 31 before | Code 31 after |
|---|---|---|---|---|---|---|
| typical | 0.5320 V | 0.5076 V | 0.7545 V | 0.7168 V | 1.0444 V | 0.9905 V |
| slow | 0.5066 V | 0.5156 V | 0.7173 V | 0.7263 V | 0.9920 V | stopped (1.0016 V in a transient) |
| fast | 0.5578 V | 0.5047 V | 0.7920 V | 0.7136 V | 1.0969 V | 0.9868 V |
| slow-cold | 0.5051 V | 0.5133 V | 0.7166 V | 0.7247 V | 0.9922 V | 1.0012 V |

Code 0 now lies at 0.505 to 0.516 V at every corner, over the 0.5 V floor of the ring and buffers (design review
finding 29). At the slow corner the bench stopped at code 31 on its operating point, after codes 0 to 30 had
converged. A hand-run transient of the same deck (kept under build/ only) that steps the code from 30 to 31 settles
VREG at 1.0016 V with the pass gate at 0.454 V, so the regulator holds the code and the stop is the bench's operating
point (doc/failures/regulator_static-operating-point-125c.md).

## VREG at code 16 against the supply

| Corner | Before at 1.14, 1.2, 1.26 V | Slope before | After at 1.14, 1.2, 1.26 V | Slope after |
|---|---|---|---|---|
| typical | 0.7168, 0.7545, 0.7922 V | +628.9 mV/V | 0.7181, 0.7168, 0.7159 V | -18.2 mV/V |
| slow | 0.7173, 0.7551, 0.7929 V | +629.4 mV/V | 0.7263, 0.7264, 0.7265 V | +2.1 mV/V |
| fast | 0.7166, 0.7543, 0.7920 V | +628.7 mV/V | 0.7179, 0.7154, 0.7136 V | -35.9 mV/V |
| slow-cold | 0.7166, 0.7544, 0.7922 V | +629.3 mV/V | 0.7247, 0.7223, 0.7207 V | -33.4 mV/V |

VREG moved 10% over the supply range before and moves at most 0.6% now (fast, 4.3 mV). That is the slow path of design
review findings 9 and 20. The fast path, the regulator's own supply rejection of finding 26, was not part of this
connection, and the supply-step bench was not run.

## Worst VREG error against its target

A code step is 2.18% of the code's target, 11.1 mV at code 0 and 21.6 mV at code 31.

| Corner | Worst before | Worst after | Code 0 after |
|---|---|---|---|
| typical | -3.23 mV at code 0, 0.28 of a step | -0.83 mV at code 31, 0.04 of a step | -0.37 mV, 0.03 of a step |
| slow | -1.80 mV at code 0, 0.16 of a step | +7.57 mV at code 0, 0.68 of a step (codes 0 to 30) | +7.57 mV, 0.68 of a step |
| fast | -4.20 mV at code 0, 0.34 of a step | -3.33 mV at code 0, 0.30 of a step | -3.33 mV, 0.30 of a step |
| slow-cold | -3.34 mV at code 0, 0.30 of a step | +5.30 mV at code 0, 0.48 of a step | +5.30 mV, 0.48 of a step |

Before the connection the target moved with VDD and only the regulator's own error showed. Now the target is absolute,
and VREG carries the spread of V_BG. At code 16 VREG over VBG is 1.1912 at typical, 1.1913 at fast and 1.1926 at
slow-cold, so VREG follows VBG within 0.12% there, and VBG itself spans -0.45% to +0.98% of its typical value. At the
slow corner VREG over VBG is 1.1986, 0.6% higher, and at the typical process VREG rises 0.73% from 27 to 125 °C. That
part is leakage. At 125 °C the string's bottom resistor carries 88 nA (0.72%) more than IREF_STRING brings in at its
top, while the two agree within 0.01% at -40 and 27 °C, so the tap tree leaks current into the string when hot (hand
run of the bench's deck at code 16, kept under build/ only). The slow corner misses half a step at every code from 0
to 30 (0.46 to 0.68), which moves a band by about 1% and which the band search absorbs, but the range bench's band
plan assumes the nominal taps (doc/failures/reference-vreg-absolute-spread.md).

## Pump current at code 7

charge_pump_dc gives the UP and DN currents at mid-window, `icp_pct_per_vdd_pct` the relative change of the UP current
at code 7 for each relative change of VDD (supply stepped by ±5%). R1 comes from `signoff sim runs/long.toml
loop_filter_ac --corner C -j 1` on commit 972b504 (R1 is the same in both trees).

| Corner | UP / DN before | UP / DN after | From 50 µA before | After | icp_pct_per_vdd_pct before | After | Icp·R1 before | After |
|---|---|---|---|---|---|---|---|---|
| typical | 49.8 / 49.7 µA | 50.5 / 50.3 µA | -0.3% | +1.0% | 1.448 | 0.064 | 0.628 V | 0.636 V |
| slow | 39.5 / 39.2 µA | 44.7 / 44.3 µA | -21.1% | -10.5% | 1.449 | 0.090 | 0.558 V | 0.632 V |
| fast | 62.9 / 63.2 µA | 57.3 / 57.8 µA | +25.8% | +14.7% | 1.398 | 0.029 | 0.707 V | 0.644 V |
| slow-cold | 40.3 / 40.1 µA | 45.8 / 45.5 µA | -19.4% | -8.4% | 1.670 | 0.106 | 0.553 V | 0.629 V |

The pump's spread over the corners narrows from -21% to +26% to -10.5% to +14.7%. What remains is the rppd corner,
which R1 follows, so Icp·R1 now spans 0.629 to 0.644 V (2.4%) where it spanned 0.553 to 0.707 V (25%). The pump
follows the supply 16 to 48 times less. The worst code step from 50 µA up stays 1.125, UP matches DN within 1.6% at
mid-window, and the worst leakage with EN low is 88 pA (fast).

## Preset levels and settling

The preset divides VDD and does not use the reference, so its figures are the same before and after to within 0.01 µs
and 0.1 mV (charge_pump_dc for the levels, charge_pump_preset for the settling of the 25 pF filter to 10 mV).

| Corner | VDD/2, 3/8, 5/8 levels | Fractions of VDD | Settling at 1/2, 3/8, 5/8 |
|---|---|---|---|
| typical | 0.6018, 0.4531, 0.7504 V | 0.5015, 0.3776, 0.6253 | 1.50, 1.36, 1.57 µs |
| slow | 0.5721, 0.4312, 0.7130 V | 0.5018, 0.3782, 0.6255 | 1.86, 1.67, 1.94 µs |
| fast | 0.6321, 0.4758, 0.7883 V | 0.5016, 0.3776, 0.6256 | 1.20, 1.10, 1.25 µs |
| slow-cold | 0.5713, 0.4300, 0.7125 V | 0.5011, 0.3772, 0.6250 | 2.08, 1.64, 1.99 µs |

The slow-cold settling at VDD/2, 2.08 µs, is over the logic's 2 µs hold before the second gain count. The pending row
`pump-preset-time` stands as it was, because the connection did not move it.

## Bias currents

regulator_static prints `bias_ua`, the supply current less the load's. After the connection that supply also feeds the
bandgap, both of whose outputs the bench loads. The bandgap's own supply current comes from the bandgap bench at the
same corner, with both outputs loaded, and the regulator's share is the difference of the two.

| Corner | Regulator before (with its string) | Regulator and bandgap after | Bandgap | Regulator after, by difference | Pump bench supply at code 7, before and after |
|---|---|---|---|---|---|
| typical | 102.2 µA | 134.9 µA | 62.7 µA | 72.2 µA | 170.5 and 210.1 µA |
| slow | 88.6 µA | 119.3 µA | 56.2 µA | 63.2 µA | 131.7 and 179.7 µA |
| fast | 129.1 µA | 164.2 µA | 70.2 µA | 94.0 µA | 224.5 and 248.7 µA |
| slow-cold | 71.2 µA | 102.9 µA | 57.9 µA | 45.0 µA | 126.6 and 176.2 µA |

The regulator and bias figures are at code 16 and vary by under 2 µA over the codes. The bandgap's 62.7 µA at typical
holds 12.5 µA for the string, 25.1 µA for the pump and 25.1 µA of its own. In the PLL the bandgap replaces the
string's current from VDD and the pump's reference of about 25 µA, so the regulator, the bandgap and the pump's
reference together draw 134.9 µA at typical against about 127 µA before. The pump bench's supply includes a whole
bandgap, the second column.

## Temperature

The architecture's Reference section asks for the string's temperature coefficient to be chosen from measurement, so
that the ring at a fixed code drifts least. The ring was run at the typical process at -40 and 125 °C with `signoff
sim runs/long.toml ring_tune --corner typical --at temp=-40 -j 1` and the same with `--at temp=125` on commit 972b504,
after `make layout`. That bench drives the extracted ring (capacitance only) with two buffer gate loads on each phase,
from VREG forced through 2 Ω, and took 15 and 24 minutes. The VREG that the connected string gives at each code came
from `signoff sim runs/long.toml regulator_static --corner typical --at temp=-40 -j 1`, the same at 125 °C, and the
typical run above (schematic).

The -40 °C run exited non-zero, because its first point (VREG 0.5 V, VCTRL 0.3 V) found no operating point for its
transient (doc/failures/ring_tune-extracted-cold-first-point.md). Every other point of both runs gave a frequency. At
VCTRL = 0.6 V, mid-window, the ring at a fixed VREG gives the table below. The wish is the VREG coefficient that would
hold the frequency, the frequency's coefficient over d ln f / d ln VREG of the same runs.

| VREG | Frequency at -40 and 125 °C | Frequency coefficient | d ln f / d ln VREG | VREG coefficient wanted |
|---|---|---|---|---|
| 0.61 V | 275.8 and 326.5 MHz | +1021 ppm/K | 3.18 | -321 ppm/K |
| 0.72 V | 484.8 and 475.4 MHz | -119 ppm/K | 2.68 | +44 ppm/K |
| 0.83 V | 731.4 and 642.6 MHz | -783 ppm/K | 2.39 | +327 ppm/K |
| 0.94 V | 1000.7 and 825.4 MHz | -1164 ppm/K | 2.19 | +531 ppm/K |
| 1.05 V | 1281.4 and 1027.8 MHz | -1331 ppm/K | 2.11 | +632 ppm/K |

The extracted ring's wish lies within 30 ppm/K of the bare schematic's at the same VREG (doc/runs/bandgap.md), and it
changes sign near 0.7 V as before. At 0.785 V, where the extracted ring runs at 600 MHz at typical (ring_phase in
doc/runs/crossings.md), the wish is about +210 ppm/K by interpolation.

The string gives +18 to +57 ppm/K over the codes, +31 ppm/K at code 16 (VREG 0.7184, 0.7168 and 0.7220 V at -40, 27
and 125 °C), rather than the 10.7 ppm/K of VBG, mostly from the tap tree's leakage into the string at 125 °C. At 125
°C the bench stopped at codes 12, 20, 21 and 31 on its operating point
(doc/failures/regulator_static-operating-point-125c.md), so code 20 at 125 °C below is code 19 times the string's
1.0218. The band's drift at a fixed code is the frequency at that code's VREG at 125 °C against -40 °C, read from the
ring table by log-log interpolation between its VREG points.

| Code | VREG at -40 and 125 °C | Frequency at -40 and 125 °C | Drift, -40 to 125 °C |
|---|---|---|---|
| 0 | 0.5085 and 0.5133 V | 122.4 and 212.5 MHz | +53.8% |
| 8 | 0.6044 and 0.6085 V | 264.7 and 324.5 MHz | +20.3% |
| 13 | 0.6733 and 0.6771 V | 386.0 and 413.7 MHz | +6.9% |
| 14 | 0.6880 and 0.6918 V | 415.4 and 434.2 MHz | +4.4% |
| 16 | 0.7184 and 0.7220 V | 481.1 and 478.3 MHz | -0.6% |
| 19 | 0.7664 and 0.7700 V | 580.9 and 548.1 MHz | -5.8% |
| 20 | 0.7832 and 0.7868 V | 618.3 and 573.7 MHz | -7.5% |
| 24 | 0.8538 and 0.8570 V | 785.3 and 685.4 MHz | -13.6% |
| 30 | 0.9717 and 0.9747 V | 1077.8 and 886.8 MHz | -19.5% |

At the typical process 400 MHz falls on codes 13 and 14 and 600 MHz on code 20, so the bands that the PLL uses drift
from +6.9% to -7.5% over the temperature range. The same runs give the VCTRL window at a fixed VREG from +9.8% to
+20.8% upward (VCTRL from 0.6 to 0.3 V) and -10.5% to -12.6% downward (to 0.9 V), so at the typical process a loop
calibrated at either end of the range, with VCTRL within 0.1 V of mid-window, follows these drifts without leaving the
window.

A PTAT term is not worth adding. A single coefficient k added to the string moves the drift of every code by about
k·165 K·(d ln f / d ln VREG), the same sign at every code, while the drifts of the used codes have opposite signs.
Holding 600 MHz (code 20) flat needs about +180 ppm/K more, which raises the drift of code 13 from +6.9% to about
+16%. The coefficient that balances codes 13 and 20 is about +6 ppm/K over today's, and it lowers the worst drift only
from 7.5% to 7.2%. The string's present coefficient, that of the bandgap's current through the string, is therefore
kept. Only the typical process was run, and the bands that carry 400 and 600 MHz move with the corner (600 MHz at
0.720 to 0.862 V over the crossings), so the other corners may shift the balance. The bandgap was not changed.

## Crossings of the fed blocks

`make crossing.regulator_static.CROSSING` and `make crossing.charge_pump_dc.CROSSING` were run on commit 972b504 for
each crossing that tools/crossings.py lists (typical, slow-cold, fast-hot-low, slow-bcs and fast-wcs), schematic.
`python3 tools/crossings.py table` then wrote doc/runs/crossings.md from every record, and only the rows of these ten
records changed, with the need text of ring_phase's vreg_600mhz_v.

| Crossing | Worst VREG error in code steps | Code 0 | Icp at code 7, UP / DN | icp_pct_per_vdd_pct | Icp·R1 |
|---|---|---|---|---|---|
| typical | -0.83 mV at code 31, 0.04 of a step | -0.37 mV, 0.03 of a step | 50.5 / 50.3 µA | 0.064 | 0.636 V |
| slow-cold | +5.30 mV at code 0, 0.48 of a step | +5.30 mV, 0.48 of a step | 45.8 / 45.5 µA | 0.106 | 0.629 V |
| fast-hot-low | +9.48 mV at code 0, 0.86 of a step | +9.48 mV, 0.86 of a step | 55.0 / 54.6 µA | 0.036 | 0.637 V |
| slow-bcs | +2.88 mV at code 0, 0.26 of a step | +2.88 mV, 0.26 of a step | 53.7 / 53.0 µA | 0.106 | 0.622 V |
| fast-wcs | -1.62 mV at code 0, 0.15 of a step | -1.62 mV, 0.15 of a step | 47.5 / 48.1 µA | 0.024 | 0.653 V |

Code 0 at fast-hot-low is not within half a code step. It is 9.48 mV, 0.86 of a step, over its target, worse than the
5.61 mV (0.51 of a step) before the connection. The amplifier's output runs out of swing 0.28 V below VDD, so the hot,
fast pass device cannot be shut far enough for the ring's light load at code 0, and the tap adds 2.9 mV from the
bandgap's spread and the tap tree's leakage when hot (doc/failures/regulator-fast-hot-low-code0.md). The pump works at
every crossing, with its code 7 current inside the 39.1 to 63.3 µA of the locked corners.
