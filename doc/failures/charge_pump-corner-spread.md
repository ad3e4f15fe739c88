# Pump current spread across corners

The pump sets Icp to 6.25 uA times (code + 1) from one reference current of (VDD - VGS)/Rref. benches/charge_pump_dc.sp, run with `signoff sim runs/long.toml charge_pump_dc`, gives 49.9 uA at code 7 and mid-window at the typical corner, 39.5 uA at the slow corner and 62.9 uA at the fast corner. Against the nominal 50 uA this is -21% and +26%, far outside 10%.

Most of the spread is intended. The rppd corner moves Icp against R1, so Icp x R1 moves only -11% at the slow corner (0.558 V against 0.628 V) and +13% at the fast corner (0.707 V), with R1 from benches/loop_filter_ac.sp at the same corners. The rest comes from VDD (about 1.4% of current for each 1% of VDD) and from VGS, which rises at the slow corner and falls at the fast corner. A supply-independent reference (VGS/R or a bandgap) would be needed to narrow the product further, and none was tried. The gain calibration measures Kvco alone, so this spread reaches the loop bandwidth unchanged.

## Current of each code

The table gives the UP (sink) and DN (source) currents at VOUT = VDD/2 in uA, schematic, from the same bench.

| Code | Typical | Slow | Fast | Typical, 125 °C | Fast, 125 °C |
|---|---|---|---|---|---|
| 0 | 6.29 / 6.22 | 5.04 / 4.91 | 7.93 / 7.91 | 6.25 / 6.06 | 7.80 / 7.42 |
| 1 | 12.56 / 12.44 | 10.00 / 9.81 | 15.83 / 15.83 | 12.31 / 12.09 | 15.17 / 14.81 |
| 2 | 18.81 / 18.65 | 14.94 / 14.71 | 23.72 / 23.73 | 18.36 / 18.13 | 22.53 / 22.19 |
| 3 | 25.04 / 24.86 | 19.86 / 19.61 | 31.59 / 31.64 | 24.40 / 24.16 | 29.88 / 29.57 |
| 4 | 31.26 / 31.08 | 24.78 / 24.51 | 39.44 / 39.55 | 30.43 / 30.19 | 37.22 / 36.94 |
| 5 | 37.47 / 37.28 | 29.68 / 29.40 | 47.28 / 47.45 | 36.45 / 36.23 | 44.56 / 44.32 |
| 6 | 43.66 / 43.49 | 34.58 / 34.29 | 55.10 / 55.35 | 42.46 / 42.25 | 51.88 / 51.70 |
| 7 | 49.85 / 49.69 | 39.46 / 39.18 | 62.91 / 63.24 | 48.47 / 48.28 | 59.20 / 59.07 |
| 8 | 56.02 / 55.89 | 44.34 / 44.07 | 70.71 / 71.14 | 54.46 / 54.31 | 66.50 / 66.44 |
| 9 | 62.18 / 62.09 | 49.21 / 48.95 | 78.49 / 79.03 | 60.44 / 60.33 | 73.81 / 73.81 |
| 10 | 68.33 / 68.29 | 54.07 / 53.84 | 86.26 / 86.92 | 66.42 / 66.36 | 81.10 / 81.18 |
| 11 | 74.47 / 74.49 | 58.92 / 58.72 | 94.02 / 94.81 | 72.39 / 72.38 | 88.39 / 88.55 |
| 12 | 80.60 / 80.68 | 63.77 / 63.60 | 101.76 / 102.69 | 78.35 / 78.40 | 95.66 / 95.91 |
| 13 | 86.73 / 86.87 | 68.61 / 68.48 | 109.50 / 110.58 | 84.30 / 84.41 | 102.94 / 103.28 |
| 14 | 92.84 / 93.06 | 73.44 / 73.35 | 117.22 / 118.46 | 90.25 / 90.43 | 110.20 / 110.64 |
| 15 | 98.95 / 99.25 | 78.27 / 78.22 | 124.94 / 126.34 | 96.19 / 96.43 | 117.46 / 118.00 |

Over codes 3 to 15 the steps from 50 uA up are at most 1.125 at every corner, and UP matches DN within 1.3% at mid-window. Across the whole VCTRL window (0.3 V to VDD - 0.3 V) the mismatch grows to 5.4% at the typical corner, 5.9% at the slow corner and 7.2% at the fast corner, largest at the window ends. With EN low the worst leakage into VOUT over the window is 46 pA at the typical corner, 80 pA at the slow corner (125 °C), 164 pA at tt and 125 °C, and 369 pA at ff and 125 °C, all under the 1 nA of the relock budget.
