# Regulator rejection, attempt 2: integrator to VDD and output decoupling

The second attempt (commit fc9e07e) kept the 25 pF between the pass gate and VDD but put a 13 kΩ rppd resistor in
series with it, so that the amplifier's gain above the zero is about 4.5 and the pass gate still follows the supply.
Four MOS capacitors of about 0.47 nF each on VREG made the output capacitance the dominant pole. The code-line buffers
and the n-wells of the tree's PMOS switches moved to a supply filtered by 100 kΩ and about 24 pF, because switch gates
at VDD coupled the supply into the 20 to 40 kΩ taps.

Rejection rose to 18 to 22 dB at codes 0 and 16 and to 6.6 to 14 dB at code 31. The load dips and the ripple fell, the
ringing stayed under 0.5%, and the slowest settling stayed within 0.1 µs of today's. But the loop now crosses several
times higher than today's, and it passes the reference's noise (the bandgap's string current through the 20 to 40 kΩ
taps, which a trial noise run on an uncommitted copy put at most of VREG's noise) and the amplifier's noise up to that
crossing. The slow corner's noise rose well above today's.

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| Least rejection, 0.1 to 20 MHz, every code | 11.7 dB | 6.6 dB | 14.0 dB | 8.0 dB |
| Least at code 0 and code 16 | 21.0, 19.4 dB | 20.2, 18.4 dB | 21.7, 19.8 dB | 20.9, 18.4 dB |
| Code 31 at 0.1, 1, 20 MHz | 25.6, 15.7, 25.8 dB | 16.0, 7.9, 20.4 dB | 27.5, 19.7, 27.7 dB | 18.6, 10.8, 20.5 dB |
| Settling, full step up (today's) | 2.94 µs (2.90) | 4.51 µs (4.56) | 2.21 µs (2.17) | 4.14 µs (4.05) |
| Load dip at codes 0, 16, 31 | 4.4, 7.9, 15.0 mV | 6.1, 10.6, 17.4 mV | 3.2, 5.9, 11.6 mV | 4.1, 7.8, 14.5 mV |
| Ripple at code 31 | 0.62 mV | 0.61 mV | 0.58 mV | 0.62 mV |
| Supply current with EN low (today's) | 0.62 µA (0.03) | 0.56 µA (0.31) | 1.29 µA (0.01) | 0.09 µA (0.0002) |

| Noise at the slow corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| Band average, this attempt (today's) | 59.3 (42.5) nV/√Hz | 72.5 (53.5) nV/√Hz | 67.4 (55.4) nV/√Hz |
| At 0.3 MHz | 362 (286) nV/√Hz | 425 (361) nV/√Hz | 399 (347) nV/√Hz |
| At 1 MHz | 149 (68.8) nV/√Hz | 175 (73.0) nV/√Hz | 116 (47.4) nV/√Hz |

In a trial on an uncommitted copy, a second 8.4 pF unit on the tap filter brought the noise near today's but moved the
settling after a full step at the slow corner past the logic's 5 µs wait, so the reference filter is not the lever
while the tap sits on 20 to 40 kΩ.

At code 31 at the slow corner (VREG 1.00 V from 1.14 V) the pass device sits in triode, with a drain conductance above
the ring's own load conductance. In trial runs on uncommitted copies, no wider or longer pass device of the same
headroom reached saturation there, and a 600 µm by 0.2 µm device lowered the drain conductance at codes 0 and 16 but
settled more slowly than today's after a full step at the slow corner.

The figures come from the schematic with `signoff sim runs/long.toml BENCH --corner C -j 1 --out build/NAME` for
regulator_rejection, regulator_static, regulator_settle and regulator_load at each corner (`--corner slow --at
temp=-40` for slow-cold) and regulator_noise at the slow corner, on commit fc9e07e, and today's from commits 972b504
and e04a809. The settle run at the slow corner printed its figures but ended with an error from the bench's load
source (`pow` out of range during one iteration), and the static run at the slow corner lost the operating point at
codes 12, 16 and 30. The attempt was not kept because it misses the noise.
