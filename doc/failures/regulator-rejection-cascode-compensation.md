# Regulator rejection, attempt 3: compensation into the output cascode

The third attempt (commit 2097cb1) returned the three 8.4 pF capacitors to VREG but tied their other end to `sink`,
the source of the amplifier's NMOS output cascode, instead of the pass gate. The loop keeps Miller-like pole splitting
and a crossing near today's at every code, while the pass gate sits on its own gate capacitance to VDD and follows the
supply at high frequency. It kept attempt 2's filtered supply for the code lines and the tree's n-wells, and it added
MOS capacitors that hold `ncascode` and `nstack` to VSS and `pcascode` and `bias` to VDD. Without them `ncascode`
carried the supply through the cascode's source and the compensation capacitors into VREG.

This is the best of the three on rejection. Its slowest step (the full step up) settles 0.09 to 0.80 µs sooner than
today's at typical, slow and slow-cold, and 0.005 µs later at fast. It misses 24 dB at every corner, and the least
figure is at code 31 near 20 MHz. It also misses three of the figures it had to hold: VREG rings by up to 6.4% after
the ring's load steps (at most 0.68% today), the noise at the slow corner rises (band average 6% higher at code 0 and
17% at code 31, and above 3 MHz the amplifier's output noise reaches VREG through the cascode), and the ripple at code
31 is 0.03 to 0.08 mV over today's at every corner.

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| Least rejection, 0.1 to 20 MHz, every code | 16.5 dB | 8.9 dB | 20.8 dB | 11.1 dB |
| Least at code 0 and code 16 | 18.8, 19.2 dB | 14.6, 16.1 dB | 22.5, 22.3 dB | 17.3, 17.7 dB |
| Code 0 at 0.1, 1, 20 MHz | 35.3, 28.6, 18.8 dB | 33.8, 27.3, 14.6 dB | 34.4, 30.1, 22.4 dB | 30.5, 26.5, 17.2 dB |
| Code 31 at 0.1, 1, 20 MHz | 30.4, 26.0, 16.5 dB | 27.3, 20.8, 8.9 dB | 29.4, 28.1, 20.8 dB | 23.3, 18.4, 11.1 dB |
| Settling, full step up (today's) | 2.81 µs (2.90) | 3.76 µs (4.56) | 2.17 µs (2.17) | 3.83 µs (4.05) |
| Load dip at codes 0, 16, 31 | 3.1, 6.0, 12.7 mV | 3.4, 7.5, 13.5 mV | 2.3, 5.3, 10.3 mV | 2.8, 5.6, 12.2 mV |
| Largest ringing (today's) | 3.2% (0.31%) | 4.5% (0.25%) | 6.1% (0.68%) | 6.4% (0.17%) |
| Ripple at code 31 (today's) | 10.21 mV (10.17) | 9.22 mV (9.19) | 11.40 mV (11.32) | 9.28 mV (9.23) |

| Noise at the slow corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| Band average, this attempt (today's) | 44.9 (42.5) nV/√Hz | 55.2 (53.5) nV/√Hz | 64.8 (55.4) nV/√Hz |
| At 0.1 MHz | 417 (418) nV/√Hz | 576 (577) nV/√Hz | 768 (747) nV/√Hz |
| At 0.3 MHz | 282 (286) nV/√Hz | 359 (361) nV/√Hz | 416 (347) nV/√Hz |
| At 10 MHz | 14.9 (2.3) nV/√Hz | 14.0 (2.5) nV/√Hz | 12.8 (1.7) nV/√Hz |

The rejection stops short of 24 dB for two reasons. At code 31 at the slow corner VREG is 1.00 V from 1.14 V, so the
pass device is in triode and passes the supply through a drain conductance above the ring's own load conductance,
which only loop gain or far more output capacitance could shunt. Near 20 MHz the loop gain is gone and the 101 pF
output capacitor carries the ripple alone. In trial AC runs on an uncommitted copy of the deck, MOS decoupling on VREG
made a resonance between the cascode path and the output near 10 to 20 MHz and lowered the figure there, and a
capacitor from the pass gate to VDD did the same.

In a trial on an uncommitted copy, five compensation units instead of three brought the noise below today's up to 1
MHz at codes 0 and 16 and left the rejection as it was, but the noise above 3 MHz stayed and the ringing at the fast
corner grew. The next steps are a lower output stage current noise (longer, narrower mirrors, or degeneration) so that
the cascode path no longer adds noise above 3 MHz, more current in the output cascode so that output decoupling does
not resonate, and a larger compensation capacitance at code 31, where this loop crosses higher than today's.

The figures come from the schematic with `signoff sim runs/long.toml BENCH --corner C -j 1 --out build/NAME` for
regulator_rejection, regulator_static, regulator_settle and regulator_load at each corner (`--corner slow --at
temp=-40` for slow-cold) and regulator_noise at the slow corner, on commit 2097cb1. Today's figures come from the same
commands on commits 972b504 and e04a809. The static run at the slow corner lost the operating point at code 0 (today's
regulator loses it at code 31, doc/failures/regulator-static-slow-operating-point.md). The attempt was not kept.
