# Regulator rejection, attempt 1: compensation from the pass gate to VDD

The first of three attempts at 24 dB of supply rejection from 0.1 to 20 MHz (the architecture, Reference section)
moved the three Miller capacitors (XCM0 to XCM2, 25 pF) from the pass gate to VDD and changed nothing else (commit
f596506). The gate then follows the supply at high frequency, so the pass device no longer sees the supply step across
its source and gate.

The rejection of code 0 at 0.1 MHz rose from 13 to 19 dB to 25 to 29 dB, but the loop lost its phase margin. Its
dominant pole is now the pass gate, without the Miller pole splitting, and the output pole of the ring's load and the
101 pF output capacitor sits near the crossing. VREG rang on the ring's load steps, and the rejection fell to about 1
dB near the crossing.

| Corner | Least, 0.1 to 20 MHz, every code | Code 0 at 0.1, 1, 20 MHz | Code 31 at 0.1, 1, 20 MHz |
|---|---|---|---|
| typical | 1.28 dB (code 0) | 28.6, 14.1, 28.9 dB | 22.7, 9.5, 7.5 dB |
| slow | 1.27 dB (code 31) | 27.4, 12.4, 30.9 dB | 14.5, 2.1, 3.3 dB |
| fast | -3.54 dB (code 0) | 29.3, 15.4, 27.3 dB | 24.8, 13.7, 9.3 dB |
| slow-cold | 1.09 dB (code 0) | 25.3, 13.6, 27.5 dB | 16.5, 3.7, 3.8 dB |

At the typical corner the load bench gave 66 to 70% of ringing at code 0 and 43 to 45% at code 16 against 0.2 to 0.3%
for today's regulator, and dips of 33.7, 59.5 and 74.5 mV at codes 0, 16 and 31 against 8.0, 11.8 and 18.1 mV.

The figures come from the schematic with `signoff sim runs/long.toml regulator_rejection --corner C -j 1` at each
corner (`--corner slow --at temp=-40` for slow-cold) and `signoff sim runs/long.toml regulator_load --corner typical
-j 1`, on commit f596506. The other benches were not run on this variant. The attempt was not kept.
