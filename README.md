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

Figures from `signoff sim signoff/pll.toml BENCH --corner typical` on this tree (schematic, typical corner:
tt, 1.2 V, 27 °C). CI runs the same benches at the slow and fast corners too, and prints their table.

| Row of the specification | Limit | Figure | Bench and run |
|---|---|---|---|
| Lowest frequency, lowest band | at most 400 MHz | 143 MHz | range, code 0, VCTRL 0.9 V |
| Highest frequency, highest band | at least 600 MHz | 1280 MHz | range, code 31, VCTRL 0.3 V |
| Least overlap of adjacent bands | at least 5% | 16.7% | range, all 32 codes |
| Power at 600 MHz, eight loaded phases | at most 20 mW | 3.56 mW | loop, transistor run, last 100 ns |
| Lock from a 2 ns phase step | at most 5 µs | 0.86 µs | loop, settling run |
| Integrated jitter, phase spacing, duty cycle, spur, model rows, logic and flow | | not built | see `signoff/pending` |

| Other figure at N = 12 | Value | Bench and run |
|---|---|---|
| Band chosen by the search | 20 (VREG 0.814 V) | loop, oscillator calibration |
| Lock voltage | 0.682 V | loop, tuning curve of band 20 |
| Kvco at the lock voltage | -215 MHz/V (-0.36 f per volt) | loop, tuning curve of band 20 |
| Ring VCTRL capacitance | 125 fF | loop, charge of a 50 mV step |
| Pump current, code 3 | 50.4 µA, up and down within 1.2% | loop, pump at the lock voltage |
| Crossover and phase margin of the linear loop | 1.84 MHz, 63.2° | loop, simulated filter network with the half-period delay |
| Transistor run, FB periods counted | 9 periods of exactly 12 clock cycles | loop, transistor run |
| Transistor run, phase error | 1681 ps to 394 ps in ten reference cycles, VCTRL down 7.8 mV | loop, transistor run |
| Static phase offset after lock | 16 ps | loop, settling run, mean of the last 1 µs |
| VREG error, worst code | 5.3 mV at code 31 (ring load 2.7 mA) | range |
| VREG settling, codes 0 to 31 and 31 to 0 | 3.0 µs typical, 4.0 µs slow | `make settle`, regulator and ring (doc/runs/) |

The tuning curves and the lock transient of these runs are in doc/tuning_curves.png and doc/lock_transient.png.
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
| range | Regulator, ring, buffers and phase loads at every band code, each code from its own operating point, VCTRL at 0.3 V, VDD/2 and VDD - 0.3 V, then an eight-code step of the band | low_mhz, high_mhz, overlap_pct, Kvco and VREG error of every band, vreg_settle_us |
| loop | Band search by successive approximation at N = 12, tuning curve and VCTRL capacitance of the chosen band, pump current at the lock voltage, linear loop on the simulated filter network, then two closed-loop runs | band, kvco_mhz_per_v, icp_ua, crossover_mhz, margin_deg, lock_us, power_mw, cpu_minutes |

The closed transistor loop costs about 30 minutes of CPU for each simulated microsecond, so the loop bench uses the
two runs that the specification allows in its place. The settling run keeps the PFD, pump and filter on transistors
and replaces the regulator, ring, buffers and divider by an oscillator fitted to the tuning curve and VCTRL
capacitance measured a moment before at the same corner. It gives lock_us: the time after which every reference
cycle's phase error stays within 50 ps of its final value. The bench fails unless every error of the last 1 µs lies
within 50 ps of that window's mean, and the mean lies within 100 ps of zero. The transistor run then closes the whole
transistor loop from the same start for ten reference cycles. It must count exactly N clock cycles in every FB period
and pull the late FB edge in by lowering VCTRL, and it gives power_mw.

## Longer runs

These runs take too long for CI. Their results are kept in doc/runs/, failures too.

| Command | What it runs |
|---|---|
| `make loop-whole` | The loop bench with the whole transistor loop for 4.5 µs after closing, judged like the settling run (about two hours of CPU) |
| `make settle CORNER=slow` | VREG settling to 1 mV after band steps 0 to 31 and 31 to 0, regulator and ring, at one corner |
| `make plots` | The two plots in doc/, from the typical corner of the last `make signoff` |
