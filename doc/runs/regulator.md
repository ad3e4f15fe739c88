# Band regulator

Every figure here comes from the schematic (circuits/regulator.sp and circuits/bandgap.sp with their estimated wire
loads), run with `signoff sim runs/long.toml BENCH --corner C -j 1 --out build/NAME` at typical, slow and fast and
with `--corner slow --at temp=-40` at the slow-cold crossing. You can run one with `make block BENCH=regulator_settle
CORNER=slow`. Each table says which commit made each figure, and which figures were not run again. The runs of a8e4e6a
were made on commit a106e1d, which adds only the crossing records to it.

## Design

A PMOS pass device, 400 µm by 0.13 µm, drives VREG, and a cascoded symmetrical amplifier compares the filtered tap of
the bandgap-fed string with VREG/2. The amplifier's input pair (XMINR, XMINF) is 128 µm by 2 µm and runs in moderate
inversion. Its tail, XMTAIL at 32 times the bias device, carries 120 µA at typical, 156 µA at fast and 88 µA at slow,
and the loads, mirrors and cascodes are sized for that current so that the pair's thermal noise stays low. Twelve 8.4
pF cap_cmim units (75 µm square) from the pass gate to VREG compensate the loop (Miller compensation), and 101 pF of
MIM capacitance decouples VREG. At high frequency the Miller capacitors tie the pass gate to VREG, so a supply change
appears whole across the pass device, and VREG follows the supply almost fully somewhere above 1 MHz at every code.
The tail currents come from hand operating points of the static deck on commit 5739a60 (typical and fast at code 0,
slow at code 31), kept under build/ only.

VREG/2 is taken from a divider of two 250 kΩ rhigh resistors (XRDFT, XRDFB), each shunted by three 8.4 pF units. With
those capacitors its time constant is about 6 µs, so after enable the charge that the pair's gate capacitance puts on
feedback_half leaves no slow creep of VREG, and the pair's gate current offsets the feedback by only 0.03 mV at
typical and 0.05 mV at fast (the same hand operating points at code 0).

The bandgap's current into the string is filtered by six 8.4 pF units on IREF behind a 16 kΩ resistor (commit e91a4e8,
doc/failures/reference-string-noise.md). XRMIN, a 2.5 kΩ rppd from VREG to ground, keeps at least 0.2 mA in the pass
device at code 0, where the ring alone draws 0.53 mA and the hot fast pass device leaks more than the amplifier can
shut off (commit a8e4e6a, doc/failures/regulator-fast-hot-low-code0.md). It draws 0.2 mA at code 0 and 0.4 mA at code
31. XRBOT is 0.22 percent and every step of the string 0.43 percent longer than the tap voltage needs, which centres
VREG between the slow and fast corners. benches/regulator_static.sp starts the bandgap from its running side with a
.nodeset (doc/failures/regulator_static-operating-point-125c.md).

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
build/static-C` at commit 5739a60, and the slow-cold column from `--corner slow --at temp=-40 --out
build/static-slow-cold` on the same commit. The figures in brackets are those of commit a8e4e6a, whose slow-cold
column comes from its crossing record (doc/runs/crossings/regulator_static.slow-cold.txt). A code step is 2.18% of the
code's target, 11.1 mV at code 0 and 21.6 mV at code 31.

| Figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| Codes that converge | 32 (32) | 32 (32) | 32 (32) | 32 (32) |
| VREG at code 0 | 0.5056 V (0.5056) | 0.5125 V (0.5130) | 0.5034 V (0.5028) | 0.5093 V (0.5100) |
| VREG at code 31 | 0.9861 V (0.9866) | 0.9954 V (0.9965) | 0.9833 V (0.9833) | 0.9938 V (0.9948) |
| Error at code 0, in code steps | -2.40 mV, 0.22 (-2.39 mV, 0.22) | +4.50 mV, 0.41 (+4.97 mV, 0.45) | -4.59 mV, 0.41 (-5.15 mV, 0.47) | +1.32 mV, 0.12 (+1.99 mV, 0.18) |
| Largest error | -5.21 mV at code 31 (-4.73 at code 31) | +4.66 mV at code 14 (+5.43 at code 23) | -7.97 mV at code 31 (-8.01 at code 31) | +2.54 mV at code 30 (+3.51 at code 31) |
| Largest share of a code step | 0.24 at code 31 (0.22 at code 31) | 0.41 at code 0 (0.45 at code 0) | 0.41 at code 0 (0.47 at code 0) | 0.12 at code 24 (0.18 at code 0) |
| VREG at code 16 for 1.14, 1.2, 1.26 V | 0.7139, 0.7137, 0.7136 V (0.7142, 0.7140, 0.7138) | 0.7220, 0.7233, 0.7243 V (0.7227, 0.7239, 0.7249) | 0.7137, 0.7123, 0.7114 V (0.7135, 0.7120, 0.7111) | 0.7192, 0.7180, 0.7172 V (0.7200, 0.7187, 0.7179) |
| Pass device headroom at code 31 | 0.214 V (0.213) | 0.145 V (0.144) | 0.277 V (0.277) | 0.146 V (0.145) |
| Regulator and bandgap current at code 16 | 602.0 µA (422.7) | 533.6 µA (379.2) | 719.0 µA (485.3) | 480.7 µA (369.3) |
| Supply current with EN low | 0.047 µA (0.026) | 0.57 µA (0.31) | 0.013 µA (0.010) | 0.0004 µA (0.0002) |

Every code stays within half a code step at all four corners. The margin is smallest at the two process ends, where
code 0 sits 0.41 of a step high at slow and 0.41 of a step low at fast, so the spread from slow to fast at code 0 is
0.82 of a step (0.92 at a8e4e6a). The pair's gate current moves VREG by under 0.1 mV, so the spread is the bandgap's
own and the tap tree's leakage when hot (doc/failures/reference-vreg-absolute-spread.md), and XRBOT shares it out
evenly. The five crossings of doc/runs/crossings.md come from a8e4e6a and were not run again. ngspice reaches every
operating point of the deck by dynamic gmin stepping. At the slow corner the stepping met a singular matrix at the
bandgap's XQ1 on codes 9, 12, 13, 16, 17, 18, 21 and 28 and on code 16 at 1.14 V, and it completed each time.

At code 31 at the slow corner VREG sits 0.145 V under VDD and still 4.1 mV over its target. The hand operating point
of 5739a60 puts the pass gate at 0.446 V there and the pass device at 5.33 mA. The hand run of a8e4e6a at the
fast-hot-low crossing put the pass gate at 0.842 V at code 0 with the output cascode's source at 0.911 V, and it was
not run again.

The regulator and bandgap current includes the minimum load, which is load drawn through the pass device. It is 288 µA
at code 16 at typical (204 µA at code 0, 398 µA at code 31), 0.35 mW at 1.2 V, and 260 to 321 µA at code 16 over the
other corners, the difference between the static runs of a8e4e6a and 972b504, which was not run again. The bandgap
draws 62.7 µA at typical (doc/runs/bandgap.md), so the regulator's own share at typical is about 251 µA (72 µA at
a8e4e6a). Of that, the amplifier's tail takes 119 µA at code 16 and its two mirrored output branches about as much
again (hand operating point at code 16, 5739a60).

`signoff sim runs/long.toml regulator_static --corner typical --at temp=125 -j 1` was run at a8e4e6a and not again. It
converged at every code and gave +3.13 mV at code 0, 0.28 of a code step.

## Dynamic figures

The figures below were run again at commit 5739a60 only where the table gives a second value, and the value in
brackets is that of commit a8e4e6a. A figure without a second value comes from commit 972b504 (e04a809 for rejection,
which ran the same regulator at every code) and was not run again. Those figures were made before the string's input
filter of e91a4e8 and before the present amplifier and Miller capacitance, so the settling at typical, fast and
slow-cold is likely slower than the table says.

| Bench and figure | typical | slow | fast | slow-cold |
|---|---|---|---|---|
| regulator_settle, full step up | 2.90 µs, not rerun | 8.69 µs (8.64) | 2.17 µs, not rerun | 4.05 µs, not rerun |
| regulator_settle, full step down | 1.93 µs, not rerun | 6.25 µs (6.65) | 1.36 µs, not rerun | 2.44 µs, not rerun |
| regulator_settle, slowest step of 8 codes | 2.14 µs, not rerun | 6.46 µs, 16 to 24 (6.47) | 1.59 µs, not rerun | 2.72 µs, not rerun |
| regulator_load, dip at codes 0, 16, 31 | 6.5, 10.7, 17.2 mV (6.4, 10.7, 17.3) | 9.4, 13.5, 18.2 mV, not rerun | 7.0, 10.6, 16.4 mV, not rerun | 6.7, 10.5, 16.0 mV, not rerun |
| regulator_load, largest ringing | 0.05%, code 31 (0.04) | 0.25%, not rerun | 0.68%, not rerun | 0.17%, not rerun |
| regulator_load, ripple at code 31 | 10.10 mV (10.14) | 9.19 mV, not rerun | 11.32 mV, not rerun | 9.23 mV, not rerun |
| regulator_rejection, least over every code | 0.22 dB, code 0 (0.09) | 0.29 dB, not rerun | -0.15 dB, not rerun | 0.04 dB, not rerun |
| regulator_rejection, least of the best code | 0.45 dB, code 31 (0.34) | 0.54 dB, not rerun | 0.19 dB, not rerun | 0.40 dB, not rerun |
| regulator_rejection, code 0 at 0.1, 1, 20 MHz | 13.1, 0.4, 3.6 dB (16.9, 1.2, 3.6) | 13.0, 0.6, 6.3 dB, not rerun | 19.4, 2.4, 3.4 dB, not rerun | 14.1, 0.6, 4.1 dB, not rerun |
| regulator_rejection, code 16 at 0.1, 1, 20 MHz | 12.9, 0.6, 1.7 dB (16.6, 1.3, 1.7) | 12.5, 0.8, 2.5 dB, not rerun | 18.7, 2.5, 1.3 dB, not rerun | 13.3, 0.8, 1.7 dB, not rerun |
| regulator_rejection, code 31 at 0.1, 1, 20 MHz | 11.7, 0.6, 1.1 dB (15.6, 1.2, 1.1) | 8.9, 0.7, 1.2 dB, not rerun | 17.8, 2.5, 0.8 dB, not rerun | 10.5, 0.7, 1.0 dB, not rerun |

The commands on 5739a60 were `signoff sim runs/long.toml regulator_settle --corner slow -j 1 --out build/settle-slow`,
`regulator_load --corner typical` with `--out build/load-typical` and `regulator_rejection --corner typical` with
`--out build/rejection-typical`.

At the slow corner the band steps settle slowly because the tap filter draws its charge through the string from the 50
pF on IREF, which then recovers with the filter's 2.8 µs time constant
(doc/failures/regulator-settle-string-filter.md). Note that regulator_settle measures each step against VREG's mean
over the last microsecond of its 10 µs window, and VREG has not quite reached its final value by then. Hand runs of
the settle deck on 5739a60 that hold the new code for 80 µs (kept under build/ only) find VREG still 3.2 mV short 10
µs after the full step up and 0.5 mV short 10 µs after the step from 16 to 24. It comes within 1 mV of its final value
13.6 µs and 7.9 µs after those steps, so the slowest step of 8 codes fits the logic's 8 µs band wait with only about
0.1 µs to spare at the slow corner. The same hand runs with the cells of a8e4e6a give 12.8 and 7.8 µs.

After a load step VREG overshoots its loaded level by at most 0.05% of the dip, at code 31, and by under 0.01% at
codes 0 and 16. The dips and the ripple are within 0.2 mV of a8e4e6a. Hand runs at a8e4e6a without XRMIN gave load
dips of 8.0, 11.9 and 18.1 mV and moved the least rejection by about 0.1 dB, so the minimum load lowers the dip at
code 0 by about 1.6 mV and leaves the ripple as it was.

The rejection at 1 MHz at typical is 0.45 to 0.64 dB over every code, against 1.2 to 1.3 dB at a8e4e6a over codes 0,
16 and 31, and the least over every code is 0.22 dB at code 0. At 0.1 MHz the rejection is 3.7 to 3.9 dB lower than at
a8e4e6a. The hand operating point at code 16 gives the pair 692 µS of gm, 2.4 times the 283 µS of a8e4e6a's pair at a
quarter of the current, while the Miller capacitance is four times as large, so the loop gain at 0.1 MHz is about 4 dB
lower.

## Noise

The regulator_noise bench was run at the slow corner only, with `signoff sim runs/long.toml regulator_noise --corner
slow -j 1 --out build/noise-slow` at commit 5739a60. The figures in brackets are those of a8e4e6a.

| Noise at the slow corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| Band average, 0.1 to 25 MHz | 10.8 nV/√Hz (13.9) | 13.1 nV/√Hz (16.1) | 13.2 nV/√Hz (16.6) |
| At 0.1 MHz | 175 nV/√Hz (183) | 234 nV/√Hz (244) | 280 nV/√Hz (308) |
| At 0.3 MHz | 57.1 nV/√Hz (74.8) | 65.5 nV/√Hz (84.7) | 54.7 nV/√Hz (81.1) |
| At 1 MHz | 15.3 nV/√Hz (28.2) | 14.9 nV/√Hz (27.6) | 9.1 nV/√Hz (17.8) |
| At 3 MHz | 5.0 nV/√Hz (9.1) | 4.8 nV/√Hz (8.9) | 3.0 nV/√Hz (5.5) |
| At 10 MHz | 1.8 nV/√Hz (2.4) | 1.8 nV/√Hz (2.5) | 1.3 nV/√Hz (1.7) |
| Over 12 nV/√Hz up to | 1.20 MHz (2.29) | 1.20 MHz (2.19) | 0.79 MHz (1.38) |

The amplifier's fourfold current lowers the noise most near 1 MHz, where it is 46 to 49 percent below that of
a8e4e6a. At 0.1 MHz most of the noise is the bandgap's current noise on the string
(doc/failures/jitter-400mhz-regulator-noise.md), so it is only 4 to 9 percent lower there, and the band average is
19 to 22 percent lower. The noise at 0.1 MHz is 2.8 to 4.5 times the 62.6 nV/√Hz of the earlier, VDD-divided string
(doc/failures/jitter-budget-shares.md).

## Rejection limits

The least rejection from 0.1 to 20 MHz is 0.22 to 0.45 dB over the codes at typical on 5739a60, and -0.15 to 0.54 dB
at the other corners in the runs of e04a809, which were not run again. The attempts show two further limits that any
redesign meets. At code 31 at the slow corner VREG sits 0.14 V under VDD, so the pass device is in triode and passes
the supply through its drain conductance, and near 20 MHz only the output capacitance carries the ripple. The code
lines and the n-wells of the tree's PMOS switches at VDD couple the supply into the taps, which the attempts removed
with a filtered supply for the code buffers.
