# Regulator, ring and filter over their jitter shares

The jitter bench at the slow corner (`signoff sim signoff/pll.toml jitter --corner slow`) estimates 9.02 ps rms from 10 kHz to 25 MHz with the extracted ring (commit 37a0709, ring extracted with capacitance only, other blocks schematic), and 8.56 ps with the schematic ring (commit d91415d). Both meet the specification's 14 ps and its 11 ps stretch, but three sources miss the shares that the plan gives them. Every figure here is an estimate from .noise at the cycle's bias points and the measured impulse sensitivity, not a random jitter from a transient.

| Source | Extracted ring | Schematic ring | Share |
|---|---|---|---|
| Regulator (VREG noise times dF/dVREG) | 7.98 ps | 7.50 ps | 3 ps |
| Ring devices | 3.46 ps | 3.34 ps | 4 ps |
| Filter resistors with the idle pump | 2.07 ps | 2.05 ps | 1.5 ps |
| Pump, gated by its 807 ps reset pulse | 1.22 ps | 1.21 ps | 2 ps |
| Divider and PFD | 0.24 ps | 0.23 ps | 1 ps |
| Total | 9.02 ps | 8.56 ps | 5.6 ps |

| Spot figure | Extracted ring | Schematic ring | Plan |
|---|---|---|---|
| VREG noise at 100 kHz | 62.6 nV/√Hz | 62.4 nV/√Hz | 12 nV/√Hz |
| VREG noise at 1 MHz | 21.7 nV/√Hz | 21.5 nV/√Hz | 12 nV/√Hz |
| dF/dVREG at 600 MHz | 1.59 GHz/V | 1.48 GHz/V | about 1.0 GHz/V |
| Free ring at 1 MHz from 600 MHz | -101.0 dBc/Hz | -101.1 dBc/Hz | -105 dBc/Hz |
| Ring flicker corner | 0.31 MHz | 0.59 MHz | 1 MHz |

## Regulator

The regulator dominates between 100 kHz and 3 MHz, where the loop no longer suppresses the ring's own phase and the regulator still passes its amplifier's noise. Two things add up. The VREG noise is five times its share at 100 kHz, as recorded in regulator-output-noise.md. The bench loads the regulator as the running ring does (1.12 mA through the extracted ring's incremental 227 Ω). The ring's supply gain, measured in the same run from the codes beside the band, is 1.59 GHz/V, or 2.3 times f/VREG, against about 1.5 times f/VREG in the plan. The crossover at this corner is 1.78 MHz, so the loop holds down only the part well below 1 MHz.

No change was made, because the row is met. The tap's RC low-pass is not the lever. By regulator-output-noise.md the string, tree and tap resistor give about 15 of the 63 nV/√Hz at 100 kHz, so even a perfect tap filter would remove about 6% of the noise power. The rest comes from the amplifier, which the tap filter never sees. A quieter amplifier, or a VREG loop that is slow against the PLL's crossover with the ring's current pulses taken by the output capacitors, would cut this source. Halving the VREG noise from 100 kHz to 3 MHz would bring the regulator to about 4.0 ps and the total to about 5.8 ps on the extracted ring, by scaling that run's figures.

## Ring and filter

The ring's spot noise is 4 dB above the target, but its integrated share still fits, because the loop takes out its flicker region. The sensitivity's mean is large (0.63 of its rms), which raises the flicker upconversion. A steady 5 µA into N0 moved the extracted ring by 2550 kHz, against 2563 kHz from the sensitivity's mean (2195 and 2206 kHz on the schematic), so that mean is a property of the circuit, not an artefact of the kick reading. Two runs of the bench at commit 24610fc on the schematic ring, on the same slow-corner header but started by hand, changed one setting each: 1 fC kicks in place of 2 fC moved the sensitivity's rms by 0.03%, and 32 bias points in place of 16 moved the ring's share from 3.343 to 3.357 ps. The bench assumes that every phase node has N0's sensitivity, shifted by its own delay. A third hand-started run at commit b731ea2 kicked N1 (core B) in place of N0 on the extracted ring: its sensitivity's rms and mean came out 0.4% and 0.7% above N0's, and with its phase taken back by N1's measured delay (0.127 of a cycle) it gives -101.05 dBc/Hz at 1 MHz against N0's -100.99 dBc/Hz.

The filter share comes from R1 and R3 at 125 °C and the wcs resistor corner (14.2 kΩ and 15.8 kΩ fitted), with Kvco at -320 MHz/V. It is 0.57 ps over its share and stays open with the others.
