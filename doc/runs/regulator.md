# Band regulator

Every figure here comes from the schematic (circuits/regulator.sp and circuits/bandgap.sp with their estimated wire
loads), run with `signoff sim runs/long.toml BENCH --corner C -j 1 --out build/NAME` at typical, slow and fast and
with `--corner slow --at temp=-40` at the slow-cold crossing. You can run one with `make block BENCH=regulator_settle
CORNER=slow`. Each table says which commit made each figure, and which figures were not run again. The runs of
a8e4e6a were made on commit a106e1d, which adds only the crossing records to it.

## Design

A PMOS pass device, 400 µm by 0.13 µm, drives VREG, and a cascoded symmetrical amplifier compares the filtered tap of
the bandgap-fed string with VREG/2. Three 8.4 pF capacitors from the pass gate to VREG compensate the loop (Miller
compensation), and 101 pF of MIM capacitance decouples VREG. At high frequency the Miller capacitors tie the pass gate
to VREG, so a supply change appears whole across the pass device, and VREG follows the supply almost fully somewhere
above 1 MHz at every code.

Since commit 972b504 the design has changed twice. Commit e91a4e8 filters the bandgap's current into the string with
six 8.4 pF units on IREF behind a 16 kΩ resistor (doc/failures/reference-string-noise.md). Commit a8e4e6a adds a
minimum load and centres the string. XRMIN, a 2.5 kΩ rppd from VREG to ground, keeps at least 0.2 mA in the pass
device at code 0, where the ring alone draws 0.53 mA and the hot fast pass device leaks more than the amplifier can
shut off (doc/failures/regulator-fast-hot-low-code0.md). It draws 0.2 mA at code 0 and 0.4 mA at code 31. Every
resistor of the string is 0.43 percent longer, which places VREG midway between the slow and fast corners. The same
commit starts benches/regulator_static.sp from the bandgap's running side with a .nodeset
(doc/failures/regulator_static-operating-point-125c.md).

Three attempts at the plan's 24 dB of rejection from 0.1 to 20 MHz were made and are recorded in doc/failures. None
reached 24 dB at any code, and each missed at least one of the figures that the regulator must hold, so none was kept.
Their own figures are in their notes.

| Attempt | Commit | Least rejection, every code, at typical, slow, fast, slow-cold | Missed | Note |
|---|---|---|---|---|
| Gate capacitors to VDD | f596506 | 1.3, 1.3, -3.5, 1.1 dB | ringing of 43 to 70% | regulator-rejection-gate-to-vdd.md |
| Integrator to VDD, 1.9 nF of MOS decoupling | fc9e07e | 11.7, 6.6, 14.0, 8.0 dB | noise, band average 22 to 40% higher | regulator-rejection-integrator.md |
| Compensation into the output cascode | 2097cb1 | 16.5, 8.9, 20.8, 11.1 dB | ringing up to 6.4%, noise, ripple | regulator-rejection-cascode-compensation.md |

## Static figures

The typical, slow and fast columns come from `signoff sim runs/long.toml regulator_static --corner C -j 1 --out
build/static-C` at commit a8e4e6a. The slow-cold column comes from the crossing record of the same commit
(doc/runs/crossings/regulator_static.slow-cold.txt). The figures in brackets are those of the regulator of commit
972b504 (doc/runs/reference.md). Where that run stopped, at code 31 at the slow corner, and for the largest error at
fast, they come from commit 89c59bb, the same regulator with the bench on the default solver
(doc/failures/regulator-static-slow-operating-point.md). A code step is 2.18% of the code's target, 11.1 mV at code 0
and 21.6 mV at code 31.

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| Codes that converge | 32 (32) | 32 (31, and 32 at 89c59bb) | 32 (32) | 32 (32) |
| VREG at code 0 | 0.5056 V (0.5076) | 0.5130 V (0.5156) | 0.5028 V (0.5047) | 0.5100 V (0.5133) |
| VREG at code 31 | 0.9866 V (0.9905) | 0.9965 V (1.0015, 89c59bb) | 0.9833 V (0.9868) | 0.9948 V (1.0012) |
| Error at code 0, in code steps | -2.39 mV, 0.22 (-0.37 mV, 0.03) | +4.97 mV, 0.45 (+7.57 mV, 0.68) | -5.15 mV, 0.47 (-3.33 mV, 0.30) | +1.99 mV, 0.18 (+5.30 mV, 0.48) |
| Largest error | -4.73 mV at code 31 (-0.83) | +5.43 mV at code 23 (+10.15 at code 31, 89c59bb) | -8.01 mV at code 31 (-4.49, 89c59bb) | +3.51 mV at code 31 (+9.95) |
| Largest share of a code step | 0.22 at code 31 (0.04) | 0.45 at code 0 (0.68) | 0.47 at code 0 (0.30) | 0.18 at code 0 (0.48) |
| VREG at code 16 for 1.14, 1.2, 1.26 V | 0.7142, 0.7140, 0.7138 V (0.7181, 0.7168, 0.7159) | 0.7227, 0.7239, 0.7249 V (0.7263, 0.7264, 0.7265) | 0.7135, 0.7120, 0.7111 V (0.7179, 0.7154, 0.7136) | 0.7200, 0.7187, 0.7179 V (0.7247, 0.7223, 0.7207) |
| Pass device headroom at code 31 | 0.213 V (0.210) | 0.144 V (0.139, 89c59bb) | 0.277 V (0.273) | 0.145 V (0.139) |
| Regulator and bandgap current at code 16 | 422.7 µA (134.9) | 379.2 µA (119.3) | 485.3 µA (164.2) | 369.3 µA (102.9) |
| Supply current with EN low | 0.026 µA (0.026) | 0.31 µA (0.31) | 0.010 µA (0.010) | 0.0002 µA (0.0002) |

Every code now stays within half a code step at all four corners and at the five crossings (doc/runs/crossings.md).
The margin is small at the two process ends. Code 0 sits 0.45 of a step high at slow and 0.47 of a step low at fast,
so the spread from slow to fast at code 0 is 0.92 of a step. Most of that spread is the bandgap's own and the tap
tree's leakage when hot (doc/failures/reference-vreg-absolute-spread.md), and the centred string only shares it out
evenly.

At code 31 at the slow corner VREG sits 0.144 V under VDD and still 5.2 mV over its target. A hand run of the bench's
deck (kept under build/ only) puts the pass gate at 0.446 V there, against 0.454 V in a transient on 972b504, so the
pass device keeps its headroom with the extra 0.4 mA. The same hand run at the fast-hot-low crossing puts the pass
gate at 0.842 V at code 0 (0.864 V at 972b504) with the output cascode's source at 0.911 V.

The regulator and bandgap current now includes the minimum load, which is load drawn through the pass device. It adds
288 µA at code 16 at typical (204 µA at code 0, 398 µA at code 31), 0.35 mW at 1.2 V, and 260 to 321 µA at code 16
over the other corners. The bandgap's 62.7 µA of it comes from the bandgap bench of 972b504 and was not run again, so
the regulator's own share at typical is 360 µA, of which about 72 µA is its amplifier and bias.

`signoff sim runs/long.toml regulator_static --corner typical --at temp=125 -j 1` was also run at a8e4e6a. It
converges at every code, where it stopped at codes 12, 20, 21 and 31 before, and gives +3.13 mV at code 0, 0.28 of a
code step.

## Dynamic figures

The figures below were run again at commit a8e4e6a only where the table gives a second value. The value in brackets
is that of commit 972b504 (e04a809 for rejection, which ran the same regulator at every code). A figure without a
second value comes from 972b504 or e04a809 and was not run again. Those figures were made before the string's input
filter of e91a4e8, so the settling at typical, fast and slow-cold is likely slower today than the table says.

| Bench and figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| regulator_settle, full step up | 2.90 µs, not rerun | 8.64 µs (4.56) | 2.17 µs, not rerun | 4.05 µs, not rerun |
| regulator_settle, full step down | 1.93 µs, not rerun | 6.65 µs (2.90) | 1.36 µs, not rerun | 2.44 µs, not rerun |
| regulator_settle, slowest step of 8 codes | 2.14 µs, not rerun | 6.47 µs, 16 to 24 (3.00) | 1.59 µs, not rerun | 2.72 µs, not rerun |
| regulator_load, dip at codes 0, 16, 31 | 6.4, 10.7, 17.3 mV (8.0, 11.8, 18.1) | 9.4, 13.5, 18.2 mV, not rerun | 7.0, 10.6, 16.4 mV, not rerun | 6.7, 10.5, 16.0 mV, not rerun |
| regulator_load, largest ringing | 0.04% (0.31) | 0.25%, not rerun | 0.68%, not rerun | 0.17%, not rerun |
| regulator_load, ripple at code 31 | 10.14 mV (10.17) | 9.19 mV, not rerun | 11.32 mV, not rerun | 9.23 mV, not rerun |
| regulator_rejection, least over every code | 0.09 dB, code 0 (0.07) | 0.29 dB, not rerun | -0.15 dB, not rerun | 0.04 dB, not rerun |
| regulator_rejection, least of the best code | 0.34 dB, code 31 (0.38) | 0.54 dB, not rerun | 0.19 dB, not rerun | 0.40 dB, not rerun |
| regulator_rejection, code 0 at 0.1, 1, 20 MHz | 16.9, 1.2, 3.6 dB (16.1, 1.0, 4.7) | 13.0, 0.6, 6.3 dB, not rerun | 19.4, 2.4, 3.4 dB, not rerun | 14.1, 0.6, 4.1 dB, not rerun |
| regulator_rejection, code 16 at 0.1, 1, 20 MHz | 16.6, 1.3, 1.7 dB (15.6, 1.2, 1.8) | 12.5, 0.8, 2.5 dB, not rerun | 18.7, 2.5, 1.3 dB, not rerun | 13.3, 0.8, 1.7 dB, not rerun |
| regulator_rejection, code 31 at 0.1, 1, 20 MHz | 15.6, 1.2, 1.1 dB (14.3, 1.2, 1.1) | 8.9, 0.7, 1.2 dB, not rerun | 17.8, 2.5, 0.8 dB, not rerun | 10.5, 0.7, 1.0 dB, not rerun |

The commands were `signoff sim runs/long.toml regulator_settle --corner slow -j 1 --out build/settle-slow`,
`regulator_load --corner typical` with `--out build/load-typical` and `regulator_rejection --corner typical` with
`--out build/rejection-typical`.

The band steps now settle more slowly at the slow corner, and the minimum load is not the cause. Hand runs of the
settle deck (kept under build/ only) give the same 8.64 µs without XRMIN, and 4.65, 2.90 and 3.01 µs, the figures of
972b504, without XRMIN and without the string's input filter. The tap filter draws its charge through the string
from the 50 pF on IREF, which then recovers with the filter's 2.8 µs time constant. Five µs after the step from code
16 to 24, VREG is still 1.9 mV (0.10 of a code step) under its final value, and the logic's band wait is 5 µs
(doc/failures/regulator-settle-string-filter.md).

The minimum load lowers the load dip at code 0 by 1.6 mV and leaves the ripple as it was. A hand run of the load deck
without XRMIN gives 8.0, 11.9 and 18.1 mV and 0.05% of ringing, so the smaller ringing comes from the string's
filter. Without XRMIN the rejection deck gives -0.04 dB at code 0 as its least, so the minimum load moves the
rejection by about 0.1 dB and changes nothing that matters.

## Noise

The regulator_noise bench was run at the slow corner only, with `signoff sim runs/long.toml regulator_noise --corner
slow -j 1 --out build/noise-slow` at commit a8e4e6a. The figures in brackets are those of 972b504.

| Noise at the slow corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| Band average, 0.1 to 25 MHz | 13.9 nV/√Hz (42.5) | 16.1 nV/√Hz (53.5) | 16.6 nV/√Hz (55.4) |
| At 0.1 MHz | 183 nV/√Hz (418) | 244 nV/√Hz (577) | 308 nV/√Hz (747) |
| At 0.3 MHz | 74.8 nV/√Hz (286) | 84.7 nV/√Hz (361) | 81.1 nV/√Hz (347) |
| At 1 MHz | 28.2 nV/√Hz (68.8) | 27.6 nV/√Hz (73.0) | 17.8 nV/√Hz (47.4) |
| At 3 MHz | 9.1 nV/√Hz (10.0) | 8.9 nV/√Hz (10.1) | 5.5 nV/√Hz (6.1) |
| At 10 MHz | 2.4 nV/√Hz (2.3) | 2.5 nV/√Hz (2.5) | 1.7 nV/√Hz (1.7) |
| Over 12 nV/√Hz up to | 2.29 MHz | 2.19 MHz | 1.38 MHz |

The string's input filter of e91a4e8 gives the whole drop. A hand run without XRMIN gives 14.0, 16.1 and 16.8 nV/√Hz
as band averages, and one without XRMIN and without the filter gives 42.6, 53.6 and 54.7 nV/√Hz, the figures of
972b504. The noise at 0.1 MHz is still several times the 62.6 nV/√Hz of the earlier, VDD-divided string (README,
Known limitations). The noise runs of e91a4e8 put the floor near 1 MHz in the error amplifier, and the minimum load
leaves it there.

## Rejection limits

The least rejection from 0.1 to 20 MHz is -0.15 to 0.54 dB at every code and corner. The attempts show two further
limits that any redesign meets. At code 31 at the slow corner VREG sits 0.14 V under VDD, so the pass device is in
triode and passes the supply through its drain conductance, and near 20 MHz only the output capacitance carries the
ripple. The code lines and the n-wells of the tree's PMOS switches at VDD couple the supply into the taps, which the
attempts removed with a filtered supply for the code buffers.
