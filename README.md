# khakistrobe

khakistrobe is an eight-phase clock PLL for the read and write strobe timing of a DRAM controller PHY, on IHP SG13G2
with sg13_lv devices. From a 50 MHz reference it makes 400 to 600 MHz in 50 MHz steps (N = 8 to 12), with eight
phases 45° apart, from 1.2 V ±5% between -40 and 125 °C. The oscillator is a dual-core coupled ring: two
two-stage differential cores with R-C hybrid fine tuning, held 45° apart by an eight-MOSFET diode-ring coupler, and
supplied by a regulator whose output sets one of 32 bands.

```
 REF 50 MHz ──► PFD ──UP/DN──► charge pump ──► loop filter ──VCTRL──► ring (2 cores + coupler) ──N0..N7──► 8 buffers ──► PH0..PH7
                 ▲                  ▲                                  ▲                                     │
                 │ FB               │ EN, PRESET, ICP                  │ VREG                                │ PH0
                 └──── divider ◄────┼──────────────────────────────────┼─────────────────────────────────────┘
                       (P = N - 8)  │                          regulator (band code B)
                                    └───────── control logic (not built yet)
```

VCTRL lowers the frequency as it rises, so the pump's UP output discharges the filter.

## Results

Each figure names the run that made it. "Schematic" means the transistor netlists of circuits/ with their estimated
wire loads; nothing here comes from an extracted layout yet.

Figures from `signoff run signoff/pll.toml` in `.ci/run` on a clean clone of this tree (schematic with estimated
wire loads). The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff,
1.26 V, -40 °C, passives bcs).

| Row of the specification | Limit | Typical | Slow | Fast | Bench and run |
|---|---|---|---|---|---|
| Lowest frequency, lowest band | at most 400 MHz | 143 MHz | 126 MHz | 211 MHz | range, code 0, VCTRL at VDD - 0.3 V |
| Highest frequency, highest band | at least 600 MHz | 1280 MHz | 891 MHz | 1792 MHz | range, code 31, VCTRL 0.3 V |
| Least overlap of adjacent bands | at least 5% | 16.7% | 17.0% | 18.7% | range, all 32 codes |
| Power at 600 MHz, eight loaded phases | at most 20 mW | 3.56 mW | (3.12 mW) | (4.19 mW) | loop, transistor run, last 100 ns |
| Lock from a 2 ns phase step | at most 5 µs | 0.86 µs | 1.00 µs | 0.72 µs | loop, settling run |
| Jitter, phase spacing, duty cycle, spur, model rows, logic and flow | | not built | not built | not built | see `signoff/pending` |

Power is a row at the typical corner only, so the other two figures are printed and not judged.

| Other figure at N = 12 | Typical | Slow | Fast | Bench and run |
|---|---|---|---|---|---|
| Band chosen by the search | 20 | 26 | 13 | loop, oscillator calibration |
| VREG of that band | 0.814 V | 0.891 V | 0.728 V | loop, oscillator calibration |
| Lock voltage | 0.682 V | 0.585 V | 0.602 V | loop, tuning curve of the band |
| Kvco at the lock voltage | -215 MHz/V | -288 MHz/V | -220 MHz/V | loop, tuning curve of the band |
| Ring VCTRL capacitance | 125 fF | 130 fF | 129 fF | loop, charge of a 50 mV step |
| Pump code and current | 3, 50.4 µA | 2, 30.0 µA | 3, 63.7 µA | loop, pump at the lock voltage |
| Pump up and down mismatch | 1.2% | 1.2% | -0.9% | loop, pump at the lock voltage |
| Crossover and phase margin | 1.84 MHz, 63.2° | 1.64 MHz, 64.9° | 2.14 MHz, 61.1° | loop, simulated filter network with the half-period delay |
| Transistor run, FB periods of exactly 12 clocks | 9 of 9 | 8 of 8 | 9 of 9 | loop, transistor run |
| Transistor run, phase error over ten cycles | 1925 to 394 ps | 2009 to 1073 ps | 1913 to -5 ps | loop, transistor run |
| Static phase offset after lock | 16 ps | 33 ps | 35 ps | loop, settling run, mean of the last 1 µs |
| Kvco of the bands, as a share of f per volt | -0.39 to -0.45 | -0.35 to -0.49 | -0.37 to -0.42 | range, VCTRL 0.3 V to VDD - 0.3 V |
| Worst VREG error | 5.3 mV, code 31 | 8.5 mV, code 31 | 5.4 mV, code 31 | range, VREG less its tap with the ring as load |
| VREG settling, codes 0 to 31 and 31 to 0 | 3.0 µs | 4.0 µs | 2.2 µs | `make settle`, regulator and ring (doc/runs/) |
| CPU of the loop bench | 14 min | 12 min | 18 min | loop |
| Whole transistor loop, 4.5 µs after closing | lock 1.56 µs, 3.44 mW, 92 CPU min | | | `make loop-whole`, doc/runs/loop-whole.txt |

The whole transistor run settled within 50 ps of a 45 ps static offset and held it for the last 1 µs. It ran before
the band trials started the ring near its running current, so its calibration chose band 19 and read the frequency
about 4% high, and the loop pulled in that error as well as the phase step.

The pump code is chosen from the measured Kvco so that Icp·|Kvco|/N stays near 50 µA times 0.4·f per volt over
12. The pump current follows VDD and the process corner (about -20% at the slow corner and +27% at the fast corner), which the
code only partly corrects.

The tuning curves and the lock transient at the typical corner of that run are in doc/tuning_curves.png and
doc/lock_transient.png (`make plots`).
Phase noise and random jitter are not estimated yet.

The rows that are not met, and the parts of the specification that are not built, are listed with their reasons in
`signoff/pending`, which CI prints at the end of every run.

## Using it

The project needs the `signoff` command of this machine, which judges every row of the specification from the
project's own benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Run the sign-off and print its table of results:

    make signoff

Run the tests (unit tests of the measurement code, then the whole sign-off, then the pending list):

    make test

Both need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and a copy
of the locked limits in `signoff/pll.limits.toml`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Ring oscillator | circuits/ring.sp | VREG VSS VCTRL N0..N7 |
| Phase buffer | circuits/buffer.sp | INP INN OUT VDD VSS |
| Band regulator | circuits/regulator.sp | VDD VSS EN B0..B4 VREG |
| Phase-frequency detector | circuits/pfd.sp | REF FB RSTB UP UPB DN DNB VDD VSS |
| Charge pump | circuits/charge_pump.sp | UP UPB DN DNB EN PRESET PSEL0 PSEL1 I0 I1 I2 VOUT VDD VSS |
| Loop filter | circuits/loop_filter.sp | VIN VCTRL VSS |
| Divider | circuits/divider.sp | CLK P0 P1 P2 EN FB VDD VSS |
| Top level | circuits/pll.sp | VDD VSS REF B0..B4 P0..P2 I0..I2 EN_REG EN_DIV EN_CP PRESET PSEL0 PSEL1 PH0..PH7 FB VCTRL |

Behavioural stand-ins with the same ports are kept in benches/stand_ins/ for bring-up. They never appear in a
sign-off run.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| range | Regulator, ring, buffers and phase loads at every band code, each code from its own operating point, VCTRL at VDD - 0.3 V, VDD/2 and 0.3 V | low_mhz, high_mhz, overlap_pct, edges, Kvco and VREG error of every band |
| loop | Band search by successive approximation at N = 12, tuning curve and VCTRL capacitance of the chosen band, pump current at the lock voltage, linear loop on the simulated filter network, then two closed-loop runs | band, kvco_mhz_per_v, icp_ua, crossover_mhz, margin_deg, lock_us, power_mw, cpu_minutes |

The closed transistor loop costs about 30 minutes of CPU for each simulated microsecond, so the loop bench uses the
two runs that the specification allows in its place. The settling run keeps the PFD, pump and filter on transistors
and replaces the regulator, ring, buffers and divider by an oscillator fitted to the tuning curve and VCTRL
capacitance measured a moment before at the same corner. It gives lock_us: the time after which every reference
cycle's phase error stays within 50 ps of its final value. The bench fails unless every error of the last 1 µs lies
within 50 ps of that window's mean, and the mean lies within 100 ps of zero. The transistor run then closes the whole
transistor loop from the same start for ten reference cycles. It must count exactly N clock cycles in every FB period
and pull the late FB edge in by lowering VCTRL, and it gives power_mw.

Each block also has its own testbenches, benches/BLOCK_*.sp, written while it was designed. Run one at one corner
with `make block BENCH=ring_tune CORNER=slow`. These are not part of the sign-off.

## Known limitations

You must enable the regulator at a band code whose VREG is 0.7 V or more. Brought up directly to 0.55 V or less the
ring does not start, and at 0.6 V core B can settle 84 to 98° after core A (ring start bench). A running ring keeps
its 45° spacing when VREG is then lowered to 0.5 V.

VREG is a fixed fraction of VDD, so a band chosen at one supply moves by about 10% in VREG between 1.14 V and 1.26 V,
which the VCTRL window cannot follow. Recalibrate after a supply change.

The regulator's output noise is 64 nV/√Hz at 100 kHz at the slow corner (regulator noise bench), above the 12 nV/√Hz
that the jitter budget allows it.

## Longer runs

These runs take too long for CI. Their results are kept in doc/runs/, failures too.

| Command | What it runs |
|---|---|
| `make loop-whole` | The loop bench with the whole transistor loop for 4.5 µs after closing, judged like the settling run (about two hours of CPU) |
| `make settle CORNER=slow` | VREG settling to 1 mV after band steps 0 to 31 and 31 to 0, regulator and ring, at one corner |
| `make plots` | The two plots in doc/, from the typical corner of the last `make signoff` |
