# Bandgap reference

These figures were written by `signoff sim runs/long.toml bandgap --corner CORNER -j 1` at typical, slow and fast, and by `signoff sim runs/long.toml bandgap --corner slow --at temp=-40 -j 1` at the slow-cold crossing, on commit 3502cd7. They come from the schematic (circuits/bandgap.sp with its estimated wire loads). You can run one corner with `make block BENCH=bandgap CORNER=slow`. Each run took 4 to 5 CPU seconds.

## Design

The core is a current-mode bandgap. Three matched PMOS sources share one gate. The first feeds XQ1 (one emitter) with XR2A and XR2AL in parallel, and the second feeds XR1 in series with XQ2 (eight emitters), with XR2B and XR2BL in parallel. An NMOS amplifier holds taps at 0.7 of the two nodes equal. The branch current is then the PTAT current through XR1 plus the base-emitter voltage over R2, which is V_BG/R2 with V_BG near 1.1 V and every resistor rppd. The third source drives XR3 to give VBG near 0.6 V. The amplifier's tail is biased from a copy of the core current.

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | in | High runs the block. Low turns off every source and the start-up, and the block draws under 12 nA |
| IREF_STRING | out | Sources two core branches, 12.5 µA at typical, for the regulator's string. Its drain must stay under about VDD - 0.3 V |
| IREF_PUMP | out | Sources four core branches, 25 µA at typical, for the pump's reference diode, today's unit current of 6.25 µA times four |
| VBG | out | About 0.6 V through XR3 (98 kΩ) and 0.6 pF. It is not buffered, so it must drive gates only |

Both current outputs are V_BG/R of rppd copies of the same branch current, so a resistor of rppd across either gives a voltage that follows V_BG. Their own temperature coefficient is that of rppd with the sign reversed. A different coefficient for the string, chosen to hold the ring's frequency, needs its own PTAT or CTAT term when the block is connected.

The amplifier's pair is unequal on purpose (XMIB is 1.25 times XMIA). Without it the core could rest with both bipolar transistors off (doc/failures/bandgap-resting-state.md). The offset appears as the input difference in the table below and is part of the PTAT voltage that XR1 was sized with. The start-up holds a small NMOS on the source gates until node_a passes about a threshold voltage. Its weak pull-up then draws 0.2 to 0.5 µA for as long as the block runs (the supply current with that pull-up removed, in trial runs at the three corners and -40, 27 and 125 °C).

## Results

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| Corner | tt, 1.2 V, 27 °C | ss, 1.14 V, 125 °C | ff, 1.26 V, -40 °C | ss, 1.14 V, -40 °C |
| VBG | 0.6017 V | 0.6059 V | 0.5990 V | 0.6076 V |
| IREF_STRING | 12.53 µA | 11.25 µA | 13.99 µA | 11.63 µA |
| IREF_PUMP | 25.07 µA | 22.47 µA | 28.02 µA | 23.25 µA |
| Supply current | 62.7 µA | 56.2 µA | 70.2 µA | 57.9 µA |
| Supply current, EN low | 0.6 nA | 11.7 nA | 0.3 nA | 0.01 nA |
| Input difference, node_b - node_a | 19.1 mV | 23.6 mV | 16.1 mV | 16.6 mV |
| VBG span, -40 to 125 °C | 1.06 mV | 1.85 mV | 2.26 mV | 1.85 mV |
| VBG coefficient (span over mean and 165 K) | 10.7 ppm/K | 18.5 ppm/K | 22.9 ppm/K | 18.4 ppm/K |
| IREF_STRING coefficient, -40 to 125 °C | -188 ppm/K | -203 ppm/K | -167 ppm/K | -203 ppm/K |
| IREF_PUMP coefficient, -40 to 125 °C | -192 ppm/K | -205 ppm/K | -171 ppm/K | -205 ppm/K |
| VBG at 1.14 V and 1.26 V | 0.6024 and 0.6013 V | 0.6059 and 0.6063 V | 0.6019 and 0.5990 V | 0.6076 and 0.6050 V |
| VBG against supply | -9.4 mV/V | 2.9 mV/V | -23.8 mV/V | -21.8 mV/V |
| IREF_STRING against supply | -2.4 %/V | -0.4 %/V | -4.9 %/V | -4.5 %/V |
| IREF_PUMP against supply | -2.5 %/V | -0.2 %/V | -5.2 %/V | -4.5 %/V |
| VBG rejection at 0.1, 1 and 20 MHz | 40.0, 27.7, 34.5 dB | 42.0, 24.9, 37.2 dB | 35.8, 29.8, 31.7 dB | 29.4, 25.9, 34.1 dB |
| IREF_STRING rejection at 0.1, 1 and 20 MHz | 30.7, 21.0, 11.2 dB | 36.9, 18.9, 12.9 dB | 27.3, 22.5, 9.7 dB | 22.2, 19.0, 10.0 dB |
| VBG within 1%, VDD ramped in 1 µs | 0.94 µs | 1.41 µs | 0.76 µs | 0.88 µs |
| VBG within 1%, VDD ramped in 100 µs | 70.0 µs (VDD 0.84 V) | 80.9 µs (0.92 V) | 64.1 µs (0.81 V) | 73.8 µs (0.84 V) |
| VBG within 1% after EN | 0.29 µs | 0.50 µs | 0.23 µs | 0.31 µs |

The temperature rows step the temperature from -40 to 125 °C in 15 K steps at the corner's process and supply, so the slow and slow-cold columns share them. Start-up times count from the start of the ramp, and every start ended within 0.5% of the operating point (`vbg_end_over_op`), so none stayed in the zero state. The VBG rejection is 20·log10 of VDD over VBG, and the IREF_STRING rejection is that of the current's relative change over the supply's relative change, with the string stood in for by 40 kΩ of rppd. The current rejection near 20 MHz is low because the output is not filtered, and near 1 MHz because the core current follows the supply where the loop gain has fallen (doc/failures/bandgap-supply-rejection.md).

## The ring's wish

The ring's drift at a fixed VREG was read from `signoff sim runs/long.toml ring_tune --corner typical --at temp=-40 --schematic -j 1` and the same at 125 °C (bare schematic ring with buffer gate loads, about 4.7 CPU minutes each), at VCTRL = 0.6 V. The coefficient that VREG would need to hold the frequency is the frequency's coefficient over the slope d ln f / d ln VREG of the same runs.

| VREG | Frequency at -40 and 125 °C | Frequency coefficient | d ln f / d ln VREG | VREG coefficient wanted |
|---|---|---|---|---|
| 0.61 V | 321 and 374 MHz | +920 ppm/K | 3.10 | -297 ppm/K |
| 0.72 V | 556 and 541 MHz | -175 ppm/K | 2.63 | +66 ppm/K |
| 0.83 V | 835 and 728 MHz | -828 ppm/K | 2.36 | +351 ppm/K |
| 0.94 V | 1137 and 932 MHz | -1206 ppm/K | 2.16 | +560 ppm/K |

The wish changes sign across the bands, so no single coefficient of the string holds every code. Near 600 MHz on the bare schematic it is about +66 ppm/K. The extracted ring runs at 0.87 to 0.90 of the bare schematic, so its 600 MHz band sits at a higher VREG, where the wish is larger. The other corners were not run.

## Regulator supply rejection today

`signoff sim runs/long.toml regulator_rejection --corner CORNER -j 1` (and `--corner slow --at temp=-40`) on the same commit gives the present regulator's rejection from VDD to VREG at codes 0, 16 and 31, with the ring as a resistor sized for each code (schematic, about 4 CPU seconds a corner).

| Corner | Code 0 at 0.1, 1, 20 MHz | Code 16 | Code 31 | Least from 0.1 to 20 MHz |
|---|---|---|---|---|
| typical | 7.7, 2.7, 4.1 dB | 4.6, 3.3, 1.6 dB | 1.5, 3.3, 1.0 dB | 0.06 dB |
| slow | 8.1, 1.3, 6.4 dB | 5.1, 1.7, 2.6 dB | 1.8, 1.8, 1.3 dB | 0.31 dB |
| fast | 7.5, 5.6, 2.5 dB | 4.4, 6.7, 1.0 dB | 1.4, 6.2, 0.7 dB | -0.19 dB |
| slow-cold | 8.8, 1.5, 4.1 dB | 5.2, 2.1, 1.7 dB | 1.7, 2.5, 1.0 dB | 0.01 dB |

At low frequency the rejection is only the string's division of VDD, and VREG follows the supply almost whole somewhere between 0.1 and 20 MHz at every code.
