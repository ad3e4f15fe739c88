# Band regulator

Every figure here comes from the schematic (circuits/regulator.sp and circuits/bandgap.sp with their estimated wire
loads), run with `signoff sim runs/long.toml BENCH --corner C -j 1 --out build/NAME` at typical, slow and fast and
with `--corner slow --at temp=-40` at the slow-cold crossing. You can run one with `make block BENCH=regulator_settle
CORNER=slow`. The fast-hot-low crossing was not run again, because the regulator did not change.

## Design

The regulator is unchanged from commit 972b504. A PMOS pass device, 400 µm by 0.13 µm, drives VREG, and a cascoded
symmetrical amplifier compares the filtered tap of the bandgap-fed string with VREG/2. Three 8.4 pF capacitors from
the pass gate to VREG compensate the loop (Miller compensation), and 101 pF of MIM capacitance decouples VREG. At high
frequency the Miller capacitors tie the pass gate to VREG, so a supply change appears whole across the pass device,
and VREG follows the supply almost fully somewhere above 1 MHz at every code.

Three attempts at the plan's 24 dB of rejection from 0.1 to 20 MHz were made and are recorded in doc/failures. None
reached 24 dB at any code, and each missed at least one of the figures that the regulator must hold, so none was kept.
The best, compensation into the output cascode (commit 2097cb1), gives the figures in brackets in the tables below.

| Attempt | Commit | Least rejection, every code, at typical, slow, fast, slow-cold | Missed | Note |
|---|---|---|---|---|
| Gate capacitors to VDD | f596506 | 1.3, 1.3, -3.5, 1.1 dB | ringing of 43 to 70% | regulator-rejection-gate-to-vdd.md |
| Integrator to VDD, 1.9 nF of MOS decoupling | fc9e07e | 11.7, 6.6, 14.0, 8.0 dB | noise, band average 22 to 40% higher | regulator-rejection-integrator.md |
| Compensation into the output cascode | 2097cb1 | 16.5, 8.9, 20.8, 11.1 dB | ringing up to 6.4%, noise, ripple | regulator-rejection-cascode-compensation.md |

## Figures

The design's figures come from commit 972b504 (settle, load, noise), e04a809 (rejection at every code) and 89c59bb
(static, on the default solver, doc/failures/regulator-static-slow-operating-point.md). The figures in brackets come
from the best attempt, commit 2097cb1, with the same commands.

| Bench and figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| regulator_static, VREG at code 0 | 0.5076 V | 0.5156 V | 0.5047 V | 0.5133 V |
| regulator_static, VREG at code 31 | 0.9905 V | 1.0015 V | 0.9868 V | 1.0013 V |
| regulator_static, worst error from the target | -0.83 mV | 10.15 mV (code 31) | -4.49 mV | 9.95 mV |
| regulator_static, VREG at code 16 for 1.14, 1.2, 1.26 V | 0.7181, 0.7168, 0.7159 V | 0.7263, 0.7264, 0.7265 V | 0.7179, 0.7154, 0.7136 V | 0.7247, 0.7223, 0.7207 V |
| regulator_static, supply current with EN low | 0.026 µA | 0.31 µA | 0.010 µA | 0.0002 µA |
| regulator_settle, full step up | 2.90 µs (2.81) | 4.56 µs (3.76) | 2.17 µs (2.17) | 4.05 µs (3.83) |
| regulator_settle, full step down | 1.93 µs (1.86) | 2.90 µs (2.56) | 1.36 µs (1.39) | 2.44 µs (2.32) |
| regulator_settle, slowest step of 8 codes | 2.14 µs (2.06) | 3.00 µs (2.74) | 1.59 µs (1.58) | 2.72 µs (2.59) |
| regulator_load, dip at codes 0, 16, 31 | 8.0, 11.8, 18.1 mV (3.1, 6.0, 12.7) | 9.4, 13.5, 18.2 mV (3.4, 7.5, 13.5) | 7.0, 10.6, 16.4 mV (2.3, 5.3, 10.3) | 6.7, 10.5, 16.0 mV (2.8, 5.6, 12.2) |
| regulator_load, largest ringing | 0.31% (3.2) | 0.25% (4.5) | 0.68% (6.1) | 0.17% (6.4) |
| regulator_load, ripple at code 31 | 10.17 mV (10.21) | 9.19 mV (9.22) | 11.32 mV (11.40) | 9.23 mV (9.28) |
| regulator_rejection, least over every code | 0.07 dB, code 0 (16.5, code 31) | 0.29 dB, code 0 (8.9, code 31) | -0.15 dB, code 0 (20.8, code 31) | 0.04 dB, code 0 (11.1, code 31) |
| regulator_rejection, least of the best code | 0.38 dB, code 31 (19.2, code 12) | 0.54 dB, code 31 (16.1, code 17) | 0.19 dB, code 31 (22.5, code 4) | 0.40 dB, code 31 (17.7, code 13) |
| regulator_rejection, code 0 at 0.1, 1, 20 MHz | 16.1, 1.0, 4.7 dB | 13.0, 0.6, 6.3 dB | 19.4, 2.4, 3.4 dB | 14.1, 0.6, 4.1 dB |
| regulator_rejection, code 16 at 0.1, 1, 20 MHz | 15.6, 1.2, 1.8 dB | 12.5, 0.8, 2.5 dB | 18.7, 2.5, 1.3 dB | 13.3, 0.8, 1.7 dB |
| regulator_rejection, code 31 at 0.1, 1, 20 MHz | 14.3, 1.2, 1.1 dB | 8.9, 0.7, 1.2 dB | 17.8, 2.5, 0.8 dB | 10.5, 0.7, 1.0 dB |

The regulator_noise bench was run at the slow corner only.

| Noise at the slow corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| Band average, 0.1 to 25 MHz | 42.5 nV/√Hz (44.9) | 53.5 nV/√Hz (55.2) | 55.4 nV/√Hz (64.8) |
| At 0.1 MHz | 418 nV/√Hz (417) | 577 nV/√Hz (576) | 747 nV/√Hz (768) |
| At 0.3 MHz | 286 nV/√Hz (282) | 361 nV/√Hz (359) | 347 nV/√Hz (416) |
| At 1 MHz | 68.8 nV/√Hz (71.5) | 73.0 nV/√Hz (77.9) | 47.4 nV/√Hz (76.0) |
| At 3 MHz | 10.0 nV/√Hz (18.5) | 10.1 nV/√Hz (18.6) | 6.1 nV/√Hz (17.6) |
| At 10 MHz | 2.3 nV/√Hz (14.9) | 2.5 nV/√Hz (14.0) | 1.7 nV/√Hz (12.8) |

Since the string is fed from the bandgap, the noise at 0.1 MHz is several times the 62.6 nV/√Hz of the earlier,
VDD-divided string (README, Known limitations). A trial noise run with each device's share (on an uncommitted copy of
the deck, not kept) put most of it in the bandgap's core, whose string current flows through the 20 to 40 kΩ of the
tap. The tap filter cannot take more of it without slowing the settling past the logic's 5 µs wait.

The least rejection from 0.1 to 20 MHz is -0.15 to 0.54 dB at every code and corner. The attempts show two further
limits that any redesign meets. At code 31 at the slow corner VREG sits 0.14 V under VDD, so the pass device is in
triode and passes the supply through its drain conductance, and near 20 MHz only the output capacitance carries the
ripple. The code lines and the n-wells of the tree's PMOS switches at VDD couple the supply into the taps, which the
attempts removed with a filtered supply for the code buffers.
