# Bandgap reference

These figures come from the schematic (circuits/bandgap.sp with its estimated wire loads) at commit b275c53. They were written by `signoff sim runs/long.toml bandgap --corner CORNER -j 1 --out build/bandgap-CORNER` at typical, slow and fast, and by `signoff sim runs/long.toml bandgap --corner slow --at temp=-40 -j 1 --out build/bandgap-slow-cold` at the slow-cold crossing. The figures in brackets are those of commit 3502cd7, whose core ran at 6.25 µA a branch. You can run one corner with `make block BENCH=bandgap CORNER=slow`. Each run takes about 5 CPU seconds.

## Design

The core is a current-mode bandgap. Three matched PMOS sources share one gate and carry 25 µA each at typical. The first feeds XQ1 (one emitter) with XR2A and XR2AL in parallel, and the second feeds XR1 in series with XQ2 (eight emitters), with XR2B and XR2BL in parallel. Each of these devices is drawn as four equal copies in parallel (suffixes A to D, for example XQ1A to XQ1D and XR2ALA to XR2ALD), which keeps the 1:8 emitter ratio and the resistor ratios of a single branch. An NMOS amplifier holds taps at 0.7 of the two nodes equal. The branch current is then the PTAT current through XR1 plus the base-emitter voltage over R2, which is V_BG/R2 with V_BG near 1.1 V and every resistor rppd. The third source drives XR3, also four 98 kΩ units in parallel, to give VBG near 0.6 V. XCVBG is 40 µm square (about 2.4 pF), so with the 24.5 kΩ of XR3 the output's filter corner lies near 2.7 MHz. The amplifier's tail is biased from half a core branch, 12.5 µA at typical.

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | in | High runs the block. Low turns off every source and the start-up, and the block draws under 40 nA |
| IREF_STRING | out | Sources half a core branch, 12.5 µA at typical, for the regulator's string. Its drain must stay under about VDD - 0.3 V |
| IREF_PUMP | out | Sources one core branch, 25 µA at typical, for the pump's reference diode, four times the pump's unit current of 6.25 µA |
| VBG | out | About 0.6 V through XR3 (24.5 kΩ) and XCVBG (about 2.4 pF). It is not buffered, so it must drive gates only |

Both current outputs are V_BG/R of rppd copies of the same branch current, so a resistor of rppd across either gives a voltage that follows V_BG. Their own temperature coefficient is that of rppd with the sign reversed. A different coefficient for the string, chosen to hold the ring's frequency, needs its own PTAT or CTAT term when the block is connected.

The amplifier's pair is unequal on purpose (XMIB is 1.25 times XMIA). Without it the core could rest with both bipolar transistors off (doc/failures/bandgap-resting-state.md). The offset appears as the input difference in the table below and is part of the PTAT voltage that XR1 was sized with. The start-up holds a small NMOS on the source gates until node_a passes about a threshold voltage. Its weak pull-up then draws 0.16 to 0.48 µA for as long as the block runs (XMSU's drain current in operating points of the bench's deck at the three corners and -40, 27 and 125 °C, commit b275c53, kept under build/ only).

## Results

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| Corner | tt, 1.2 V, 27 °C | ss, 1.14 V, 125 °C | ff, 1.26 V, -40 °C | ss, 1.14 V, -40 °C |
| VBG | 0.6018 V (0.6017) | 0.6061 V (0.6059) | 0.5991 V (0.5990) | 0.6076 V (0.6076) |
| IREF_STRING | 12.53 µA (12.53) | 11.25 µA (11.25) | 13.99 µA (13.99) | 11.63 µA (11.63) |
| IREF_PUMP | 25.07 µA (25.07) | 22.48 µA (22.47) | 28.02 µA (28.02) | 23.25 µA (23.25) |
| Supply current | 137.1 µA (62.7) | 123.0 µA (56.2) | 153.4 µA (70.2) | 126.2 µA (57.9) |
| Supply current, EN low | 2.1 nA (0.6) | 37.3 nA (11.7) | 0.7 nA (0.3) | 0.03 nA (0.01) |
| Input difference, node_b - node_a | 19.1 mV (19.1) | 23.6 mV (23.6) | 16.1 mV (16.1) | 16.6 mV (16.6) |
| VBG span, -40 to 125 °C | 1.09 mV (1.06) | 1.82 mV (1.85) | 2.97 mV (2.26) | 1.82 mV (1.85) |
| VBG coefficient (span over VBG and 165 K) | 11.0 ppm/K (10.7) | 18.2 ppm/K (18.5) | 30.0 ppm/K (22.9) | 18.1 ppm/K (18.4) |
| IREF_STRING coefficient, -40 to 125 °C | -185 ppm/K (-188) | -201 ppm/K (-203) | -159 ppm/K (-167) | -201 ppm/K (-203) |
| IREF_PUMP coefficient, -40 to 125 °C | -188 ppm/K (-192) | -203 ppm/K (-205) | -164 ppm/K (-171) | -203 ppm/K (-205) |
| VBG at 1.14 V and 1.26 V | 0.6024 and 0.6013 V (0.6024 and 0.6013) | 0.6061 and 0.6064 V (0.6059 and 0.6063) | 0.6019 and 0.5991 V (0.6019 and 0.5990) | 0.6076 and 0.6050 V (0.6076 and 0.6050) |
| VBG against supply | -9.4 mV/V (-9.4) | 3.0 mV/V (2.9) | -23.8 mV/V (-23.8) | -21.8 mV/V (-21.8) |
| IREF_STRING against supply | -2.4 %/V (-2.4) | -0.4 %/V (-0.4) | -4.9 %/V (-4.9) | -4.5 %/V (-4.5) |
| IREF_PUMP against supply | -2.5 %/V (-2.5) | -0.2 %/V (-0.2) | -5.2 %/V (-5.2) | -4.5 %/V (-4.5) |
| VBG rejection at 0.1, 1 and 20 MHz | 40.6, 31.6, 35.9 dB (40.0, 27.7, 34.5) | 44.8, 28.7, 38.6 dB (42.0, 24.9, 37.2) | 35.9, 32.6, 32.8 dB (35.8, 29.8, 31.7) | 29.5, 27.9, 35.5 dB (29.4, 25.9, 34.1) |
| IREF_STRING rejection at 0.1, 1 and 20 MHz | 30.9, 24.6, 12.8 dB (30.7, 21.0, 11.2) | 40.0, 22.8, 14.5 dB (36.9, 18.9, 12.9) | 27.4, 24.8, 10.9 dB (27.3, 22.5, 9.7) | 22.3, 20.6, 11.5 dB (22.2, 19.0, 10.0) |
| VBG within 1%, VDD ramped in 1 µs | 0.93 µs (0.94) | 1.32 µs (1.41) | 0.73 µs (0.76) | 0.90 µs (0.88) |
| VBG within 1%, VDD ramped in 100 µs | 70.0 µs at VDD 0.84 V (70.0) | 81.0 µs at 0.92 V (80.9) | 64.0 µs at 0.81 V (64.1) | 73.8 µs at 0.84 V (73.8) |
| VBG within 1% after EN | 0.33 µs (0.29) | 0.52 µs (0.50) | 0.28 µs (0.23) | 0.38 µs (0.31) |

The temperature rows step the temperature from -40 to 125 °C in 15 K steps at the corner's process and supply, so the slow and slow-cold columns share them (the VBG coefficient divides by each column's own VBG). Start-up times count from the start of the ramp, and every start ended within 0.5% of the operating point (`vbg_end_over_op`), so none stayed in the zero state. The VBG rejection is 20·log10 of VDD over VBG, and the IREF_STRING rejection is that of the current's relative change over the supply's relative change, with the string stood in for by 40 kΩ of rppd. The current rejection near 20 MHz is low because the output is not filtered, and near 1 MHz because the core current follows the supply where the loop gain has fallen (doc/failures/bandgap-supply-rejection.md).

The core at 25 µA a branch draws 2.2 times the supply current of 3502cd7 and leaves VBG, the output currents and their supply sensitivity within 0.2 mV and 0.1 µA of that commit's figures. Its rejection at 1 MHz is 1.6 to 3.9 dB better for both VBG and IREF_STRING. At the fast corner VBG spans 2.97 mV from -40 to 125 °C, against 2.26 mV at 3502cd7, which gives the worst VBG coefficient, 30.0 ppm/K.

## The ring's wish

The ring's drift at a fixed VREG was read from `signoff sim runs/long.toml ring_tune --corner typical --at temp=-40 --schematic -j 1` and the same at 125 °C on commit 3502cd7, and these runs were not made again (bare schematic ring with buffer gate loads, about 4.7 CPU minutes each), at VCTRL = 0.6 V. The coefficient that VREG would need to hold the frequency is the frequency's coefficient over the slope d ln f / d ln VREG of the same runs.

| VREG | Frequency at -40 and 125 °C | Frequency coefficient | d ln f / d ln VREG | VREG coefficient wanted |
|---|---|---|---|---|
| 0.61 V | 321 and 374 MHz | +920 ppm/K | 3.10 | -297 ppm/K |
| 0.72 V | 556 and 541 MHz | -175 ppm/K | 2.63 | +66 ppm/K |
| 0.83 V | 835 and 728 MHz | -828 ppm/K | 2.36 | +351 ppm/K |
| 0.94 V | 1137 and 932 MHz | -1206 ppm/K | 2.16 | +560 ppm/K |

The wish changes sign across the bands, so no single coefficient of the string holds every code. Near 600 MHz on the bare schematic it is about +66 ppm/K. The extracted ring runs at 0.87 to 0.90 of the bare schematic, so its 600 MHz band sits at a higher VREG, where the wish is larger. The other corners were not run.

## Regulator supply rejection at commit 3502cd7

`signoff sim runs/long.toml regulator_rejection --corner CORNER -j 1` (and `--corner slow --at temp=-40`) on commit 3502cd7 gave the regulator's rejection from VDD to VREG at codes 0, 16 and 31, with the ring as a resistor sized for each code (schematic, about 4 CPU seconds a corner). These runs were not made again on the present regulator, whose figures are in doc/runs/regulator.md.

| Corner | Code 0 at 0.1, 1, 20 MHz | Code 16 | Code 31 | Least from 0.1 to 20 MHz |
|---|---|---|---|---|
| typical | 7.7, 2.7, 4.1 dB | 4.6, 3.3, 1.6 dB | 1.5, 3.3, 1.0 dB | 0.06 dB |
| slow | 8.1, 1.3, 6.4 dB | 5.1, 1.7, 2.6 dB | 1.8, 1.8, 1.3 dB | 0.31 dB |
| fast | 7.5, 5.6, 2.5 dB | 4.4, 6.7, 1.0 dB | 1.4, 6.2, 0.7 dB | -0.19 dB |
| slow-cold | 8.8, 1.5, 4.1 dB | 5.2, 2.1, 1.7 dB | 1.7, 2.5, 1.0 dB | 0.01 dB |

At low frequency the rejection was only the string's division of VDD, and VREG followed the supply almost whole somewhere between 0.1 and 20 MHz at every code.
