# khakistrobe

khakistrobe is an eight-phase clock PLL for the strobe timing of a DRAM controller PHY on IHP SG13G2: 50 MHz in,
400 to 600 MHz out (N = 8 to 12), eight phases 45° apart, from 1.2 V ±5% between -40 and 125 °C.

## Results

The figures below come from `signoff run` in `.ci/run` on a clean clone of commit fb34507 (exit 0). Every bench of
signoff/pll.toml simulates the extracted ring (layout/ring.py, capacitance only) with the other blocks, the bandgap
included, on their schematics, although signoff's table labels each row "on the schematic". "Model" means the
real-number model in Icarus with the parameters that the model bench measured at the same corner. The jitter figures
are estimates. The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff,
1.26 V, -40 °C, passives bcs). signoff/ring.toml ended SIGNOFF PASS and signoff/pll.toml SIGNOFF OPEN, with the
failing rows in `signoff/pending`. The four planted faults were caught, three in signoff/pll.toml and the layout fault
in signoff/ring.toml. doc/datasheet.md gives every row at each corner from the same run.

| Row | Limit | Worst | Where | Source | Bench |
|---|---|---|---|---|---|
| range_low | at most 400 MHz | 172.3 MHz | fast (133.7 at slow) | extracted ring | range |
| range_high | at least 600 MHz | 933.3 MHz | slow (1536.6 at fast) | extracted ring | range |
| band_overlap | at least 5% | 19.5% | typical | extracted ring | range |
| jitter | at most 14 ps | 13.06 ps at 400 MHz (regulator 12.12 ps, ring 4.22 ps), 9.21 ps at 600 MHz (regulator 8.33 ps) | slow | estimate, extracted ring | jitter |
| jitter_stretch (goal) | at most 11 ps | 13.06 ps, missed at 400 MHz (9.21 ps at 600 MHz) | slow | estimate, extracted ring | jitter |
| phase_spacing | at most 7 ps | 39.1 ps, missed (11.5 to 39.1 over 20 samples) | slow | extracted ring | phases |
| duty_cycle | 48 to 52% | 46.3%, missed (46.3 to 52.8%, 58 of 960 outside) | every corner | extracted ring | phases |
| loop_bandwidth | 1 to 4 MHz | 1.54 to 1.98 MHz | every corner and N | model | model |
| phase_margin | at least 50° | 58.1° | fast | model | model |
| relock (125 °C) | at most 5 µs | 2.09 µs | slow at 125 °C (2.03 to 2.09 µs at every process) | model | model |
| power | at most 20 mW | 4.05 mW | typical | extracted ring | loop |
| lock | at most 5 µs | 0.90 µs at typical, 0.88 to 1.28 µs | every corner | settling run | loop |
| model_agreement | at most 20% | 10.65% at fast, 4.70% at typical, 1.24% at slow | fast | model and transistors, each started in lock | loop |
| reference_spur | at most -35 dBc | -54.95 dBc (N = 12), -57.42 at typical, -61.66 at fast | slow | schematic PFD, pump and filter, Kvco of the extracted ring | spur |
| ring_top | at least 600 MHz | 917.4 MHz (1199.3 typical, 1541.2 fast) | slow | extracted ring | ring (signoff/ring.toml) |
| flow_violations | at most 0 | 0 (routing 0, antenna 0) | slow and fast libraries | routed logic | flow |
| setup_slack | at least 0 ns | 0.837 ns (6.105 at fast) | slow library | routed logic | flow |
| hold_slack | at least 0 ns | 0.127 ns (0.200 at slow) | fast library | routed logic | flow |

That run's whole `.ci/run` took 72.5 minutes of wall time on 8 cores: the rows of signoff/pll.toml 62.7 minutes
(3764 s), its faults 9.4 minutes more (561 s), and signoff/ring.toml beside them (its spec 238 s). An earlier clean
clone of the same commit on another machine of the same kind took 42.8 minutes (rows 2277 s, faults 271 s), and each
of its benches used a half to two thirds of the CPU minutes given below. The run time follows the speed of the cores,
which changes from run to run on the same machine (a later clean clone of 1799f8f, which changes only documents, took
47.7 minutes on the machine of the table with the same figures), so bench-cpu-time stays in `signoff/pending` for the
45 minute bound and the 30 minute aim. The loop benches set the end of the rows. They start once the model bench's three main corners
have measured their blocks, and the one at fast took 26.3 minutes, 18.2 of them the transistor run in lock. The range
benches took 17 to 18 minutes of wall time, the jitter bench 22, the model benches at 125 °C 24 and 25, and the loop
benches 23.7, 13.9 and 26.3 at typical, slow and fast. The CPU minutes of each bench in the run of the table were:

| Bench | CPU minutes |
|---|---|
| range | 27.7 to 32.4 a corner |
| jitter | 23.8 (slow) |
| phases | 86.6 over 60 samples |
| spur | 6.6 to 9.7 a corner |
| model | 6.0 to 6.9 at the three corners, 36.7 and 38.0 at typical and fast at 125 °C, 0.4 at slow at 125 °C |
| loop | 28.7, 22.0 and 37.7 at typical, slow and fast (the model bench's runs shared) |
| flow | 18.7 on two threads |

Every bench but loop, logic and flow runs at nice 10, and its ngspice runs hold one of eight CPU slots of the
sign-off run each, so that at most eight of them run at once. The loop benches' runs keep the normal priority and take
no slot. The spur bench starts from the
nulls of an earlier run and ends each search with one held run, and under the pump fault makes its first two search
runs at once. The model bench cold-starts the model for N = 8 to 12 side by side, the loop bench's lock visits come
ahead of the capacitance visit, and its transistor run closes after a 30 ns pre-roll. The unit tests run beside the
sign-off (doc/failures/ci-two-hour-limit.md). The range and model benches split the band table's four runs between
them, whichever starts each first, so their own CPU figures depend on that. A run that ngspice cannot solve (a time
step too small, or no operating point) is made once more with the other setting of a 1 TΩ shunt on every node and
more Newton iterations, and fails if that fails too (doc/failures/band-run-fast-operating-point.md). A deck that
another bench of the same sign-off run has already simulated with the same inputs is not simulated again: the model
bench takes the range bench's band table, the loop bench the model bench's block measurements, the slow corner at
125 °C the slow corner's runs, and the pump faults every run that the patch does not reach, the spur fault's ring runs
included. The time-outs of range, model, loop and spur in signoff/pll.toml are 40, 40, 50 and 30 minutes, a phases
sample has 18, and the logic bench has 6. The flow rows are judged at the flow's own library corners (see Control
logic layout). doc/lock_transient.png and doc/tuning_curves.png are drawn from the typical corner of the same run,
doc/phase_noise.png gives the jitter budget's phase noise by source at 400 MHz from its slow corner,
doc/cold_start.png the model's cold start at N = 12 from tests/cases/model_typical.params, doc/ring_layout.png the
ring's layout and doc/flow_layout.png the routed control logic (`make plots`).

## Design

khakistrobe is an eight-phase clock PLL for the read and write strobe timing of a DRAM controller PHY, on IHP SG13G2
with sg13_lv devices. From a 50 MHz reference it makes 400 to 600 MHz in 50 MHz steps (N = 8 to 12), with eight
phases 45° apart, from 1.2 V ±5% between -40 and 125 °C. The oscillator is a dual-core coupled ring: two
two-stage differential cores with R-C hybrid fine tuning, held 45° apart by an eight-MOSFET diode-ring coupler, and
supplied by a regulator whose output sets one of 32 bands. The control logic starts the ring, picks the band by
counting, measures the gain of that band, and sets the pump current so that the loop bandwidth does not follow
process, band or N.

```
 REF 50 MHz ──► PFD ──UP/DN──► charge pump ──► loop filter ──VCTRL──► ring (2 cores + coupler) ──N0..N7──► 8 buffers ──► PH0..PH7
                 ▲    │             ▲                                  ▲                                     │
                 │ FB └► lock window│ EN, PRESET, ICP                  │ VREG                                │ PH0
                 └──── divider ◄────┼──────────────────────────────────┼─────────────────────────────────────┘
                       (P = N - 8)  │            PHASE_OK              │ regulator (band code B)
                                    └──────── pll_ctrl (start-up, calibration, lock, registers, standby)
```

VCTRL lowers the frequency as it rises, so the pump's UP output discharges the filter.

## Using it

The project needs the `signoff` command of this machine, which judges every row of the specification from the
project's own benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Run the sign-off and print its table of results:

    make signoff

doc/datasheet.md gives every row at each corner with its source, the pins, registers, start-up, power, area and drift. Regenerate it from the sign-off run with `make datasheet RUN=build/signoff`.

Run the tests (unit tests of the measurement code and the model beside the whole sign-off, then the pending list):

    make test

Both need ngspice, Icarus Verilog (`iverilog` and `vvp`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its
venv module, and a copy of the locked limits in `signoff/pll.limits.toml` and `signoff/ring.limits.toml`. These two
commands are all the set-up you need: on first use either of them makes a virtual environment under build/venv,
installs the packages of `requirements.txt` into it, and puts its `python3` first on PATH for the tests and for every
bench that signoff starts. It is made again when `requirements.txt` changes. `.ci/run` also installs Icarus Verilog
and the venv module from the distribution when the machine lacks them.

## Blocks

| Block | File | Ports |
|---|---|---|
| Ring oscillator | circuits/ring.sp, drawn by layout/ring.py | VREG VSS VCTRL N0..N7 |
| Phase buffer | circuits/buffer.sp | INP INN OUT VDD VSS |
| Band regulator | circuits/regulator.sp | VDD VSS EN B0..B4 IREF VREG |
| Phase-frequency detector | circuits/pfd.sp | REF FB RSTB UP UPB DN DNB VDD VSS |
| Charge pump | circuits/charge_pump.sp | UP UPB DN DNB EN PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF VOUT VDD VSS |
| Loop filter | circuits/loop_filter.sp | VIN VCTRL VSS |
| Divider | circuits/divider.sp | CLK P0 P1 P2 EN FB VDD VSS |
| Lock window | circuits/lock_window.sp | REF FB UP DN RSTB PHASE_OK VDD VSS |
| Bandgap reference | circuits/bandgap.sp | VDD VSS EN IREF_STRING IREF_PUMP VBG |
| Top level | circuits/pll.sp | VDD VSS REF B0..B4 P0..P2 I0..I3 EN_REG EN_DIV EN_CP PRESET PSEL0 PSEL1 PH0..PH7 FB VCTRL PHASE_OK |
| Control logic | rtl/pll_ctrl.sv | see below |
| Model | model/*.sv, top pll_model | the analog top level's controls, FB and PHASE_OK |

The pump gives Icp = 6.25 µA·(code + 1), so codes 3 to 15 span 25 to 100 µA in steps of 1.14 or less from 50 µA up.
The lock window samples UP a fixed delay after each REF edge and DN the same delay after each FB edge, carries the
DN sample into the REF domain, and raises PHASE_OK when both samples were low. The delay is five kit delay cells and
one shorter one, about 1.9 ns at the typical corner, so PHASE_OK stays high while the phase error lies within about
±1 ns (`make block BENCH=lock_window`, typical corner, schematic: 991 ps late and 994 ps early).

The ring is the drawn block. `make layout` runs layout/ring.py with the KLayout Python module of `$PYTHON_EXE` and
writes build/layout/ring.gds, which is never committed. The script places the kit's device PCells and draws every
wire itself. One stage is drawn once and placed four times, core A above a channel of phase tracks and core B mirrored
below it, with the coupler in the channel and a VSS track on each side of every phase track. signoff/ring.toml judges
the layout on its own (DRC, LVS, extraction of capacitance and the ring_top row), and every bench of signoff/pll.toml
simulates the extracted ring. doc/ring_layout.png shows the drawing.

| Ring layout figure | Value | Source |
|---|---|---|
| Size | 41.2 µm by 65.0 µm, 2679 µm² | layout/ring.py |
| Extracted wiring capacitance | 382 fF in all, 28.5 to 28.9 fF on each phase node | `signoff run signoff/ring.toml`, extracted |
| Ring alone at VREG = VDD - 0.15 V, VCTRL = 0.3 V | 1356 / 917 / 1925 MHz at typical / slow / fast | ring bench, extracted |
| Extracted over bare schematic | 0.886 / 0.874 / 0.902 (fast against an earlier deck of the same bench) | ring bench, extracted and `--schematic` |

Behavioural stand-ins with the same ports are kept in benches/stand_ins/ for bring-up. They never appear in a
sign-off run.

## Control logic

pll_ctrl runs from REF and an asynchronous active-low reset. It drives the band code, the divider modulus, the
pump code and the enables of the analog top level, and reads FB and PHASE_OK.

| Port | Direction | Meaning |
|---|---|---|
| ref_clk, rst_n | in | Reference clock and reset |
| fb_clk | in | Divider output, counted by a free-running 10-bit Gray counter in its own domain |
| standby | in | Standby request |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | Register address and write, sampled on the rising edge of ref_clk |
| reg_rdata[7:0] | out | Read data of reg_addr |
| band[4:0], div_p[2:0], icp[3:0] | out | Band code, N - 8, pump code |
| reg_en, div_en, cp_en, preset, psel[1:0] | out | Regulator enable, divider run, pump and PFD run, VCTRL preset and its level (00 VDD/2, 01 3/8 VDD, 10 5/8 VDD) |
| phase_ok | in | From the lock window |
| lock | out | Lock indicator |

After reset the logic presets VCTRL to VDD/2 and enables the regulator at band 31 with the divider held off,
because the ring does not start from rest at low VREG. It then runs the divider and searches the band.

| Step | Duration | What happens |
|---|---|---|
| Start | 500 cycles (10 µs) | Band 31, divider off. The ring starts, and the string's noise filter (2.8 µs) settles to a quarter of a code step before the first count |
| Band search | six trials of 400 + 128 cycles | Successive approximation from code 16, then the nearer of the code and the next to a count of 128. A trial waits 8 µs for VREG, over the 6.46 µs slowest step of the search that regulator_settle gives at the slow corner, and 7.9 µs to 1 mV with the code held longer (doc/failures/regulator-settle-string-filter.md, doc/runs/regulator.md) |
| Gain measurement | 400 + 1024, then 100 + 1024 cycles | Counts at VCTRL preset to 3/8 and 5/8 of VDD. The difference D sets the pump code to round(833 / D) - 1, clamped to 3..15 |
| Centre | 100 cycles (2 µs) | VCTRL preset to VDD/2 |
| Track | up to 500 cycles (10 µs) | Preset released, divider and pump enabled on one REF edge. Lock after 96 cycles with the count difference within one and PHASE_OK high |
| Locked | | Lock drops on a count move of two or PHASE_OK low for 4 cycles, sets lost lock and recalibrates |

A zero count is a dead ring: the logic returns to band 31 once and then flags a calibration failure. A band whose
count lies more than 8 from 128 also fails the calibration. A failed calibration leaves the pump off. A DIVIDE
write, a recalibrate request or no lock within 10 µs of closing restarts the calibration.

Standby is taken only from lock, and a request during calibration waits. The divider and pump stop while the band,
the pump code and VCTRL are held. Lock drops without lost lock, and on leaving the divider and pump are released on
one REF edge and the lock count starts afresh.

| Address | Register | Bits |
|---|---|---|
| 0 | CONTROL | 0 enable (reset 1), 1 recalibrate (self-clearing), 2 band override, 3 current override. The overrides take effect at the next calibration |
| 1 | DIVIDE | N, 8 to 12, reset 12. Other values are refused, set bad write, and keep N |
| 2 | BAND | Write the override code (reset 16), read the chosen code |
| 3 | CURRENT | Write the override pump code (reset 7), read the chosen code |
| 4 | STATUS | 0 lock, 1 calibration done, 2 calibration fail, 3 lost lock (sticky), 4 bad write (sticky). Writing 1 clears a sticky bit |
| 5 | COUNT | Last frequency count, saturating at 255 |
| 6 | GAIN | Last gain count difference, saturating at 255 |

BAND above 31, CURRENT above 15 and writes to COUNT, GAIN or address 7 are refused and set bad write. Writes in the
first two REF cycles after reset are lost to the reset synchroniser. The fb_clk domain holds only the counter, and
the REF domain samples it through two flip-flops on the falling edge of REF.

## Control logic layout

`make flow` takes pll_ctrl through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the ihp-sg13g2 platform, with
flow/config.mk and flow/constraint.sdc, and keeps all of the flow's work under build/flow. The flow repairs timing at
the platform's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) libraries, which bracket the supply range. flow/run.py
then loads the final database with the flow's SPEF and the constraint file, one library at a time, and prints the
figures. The constraints carry 5% early and late derates on cells and nets. The flow bench of signoff/pll.toml runs
the same script in CI, so `make build` does not run the flow. The flow's `make lvs` fails as installed, so the script
stops at the finish step and the routed logic has no LVS.

| Clock or port | Constraint | Reason |
|---|---|---|
| ref_clk | 20 ns | 50 MHz reference |
| fb_clk | 8.3 ns | 964 MHz, the highest ring frequency with the divider running (divider_need, typical corner, doc/runs/divider.md), divided by N = 8 |
| ref_clk against fb_clk | asynchronous groups | The Gray count crosses through two flip-flops on the falling edge of REF |
| reg_addr, reg_wdata, reg_we, standby, rst_n | input 0.5 to 4 ns after ref_clk | Host registers on the reference clock. standby and rst_n pass synchronisers |
| reg_rdata | output, 6 ns before the next edge | Captured by the host on the next rising edge |
| phase_ok | input 1.5 to 3.5 ns after ref_clk | The lock window's flip-flop samples about 1.9 ns after REF |
| band, div_p, icp, reg_en, div_en, cp_en, preset, psel, lock | output, 5 ns before the next edge | The analog blocks act on the next REF edge |

| Figure | Value |
|---|---|
| Cells, fill excluded | 2414 |
| Core | 50,635 µm², placed at 60% utilisation, die 262.5 µm square |
| Worst setup slack | 0.822 ns at the slow library, 6.055 ns at the fast one |
| Worst hold slack | 0.131 ns at the fast library, 0.163 ns at the slow one |
| Routing and antenna violations | 0 and 0 |
| Run time | 13.0 CPU minutes, 8.5 minutes on two threads |

These figures come from `signoff sim signoff/pll.toml flow -j 1` on commit 03a3f1f, timed on the parasitics that the
flow extracted from the routed layout. The tightest path runs from the falling-edge Gray sample to the calibration
timer in half a reference period. The flow's final report shows no slew, capacitance or fanout violations.
doc/flow_layout.png shows the routed block (`make plots`).

## Model

The real-number model in model/ closes the loop around pll_ctrl in Icarus for cold start, calibration, standby and
relock, which the transistor loop cannot reach in CI time. It reads its parameters from a file that the model bench
measures at each corner (`+model_params=PATH`), and stops on a missing or garbled file.

| Block | Equation | Parameters |
|---|---|---|
| Regulator | VREG = s(t)·((1 - a)·F(t) + a·S(t)), with s the string's share after enable (a delay, then one pole), F the band level's response to each code step through a delay and two real poles, and S a slow first-order lag of the level weighted by the creep share a; 0 when disabled | VREG of each band, vreg_delay_s, vreg_tau_s, vreg_fast_tau_s, vreg_start_delay_s, vreg_start_tau_s, vreg_creep_share, vreg_creep_tau_s |
| Ring | f = F(band, VREG, VCTRL)·freq_scale, linear in VCTRL between the table's five levels from 3/8 to 5/8 of VDD, each band read on its own settled regulator, each edge half a period after the last | band table |
| Divider | FB rises on every Nth ring edge, held low while disabled | |
| PFD | REF sets UP, FB sets DN, both clear a reset delay after both are high | reset pulse width |
| Charge pump | I = g_dn·DN·I_source(code) - g_up·UP·I_sink(code) + I_leak | current of each code, leakage, charge gain of each direction (g_up, g_dn) fitted to the net charge of the schematic PFD and pump at code 5 for FB 0.5 and 2 ns late and early |
| Loop filter | C·dv/dt = G·v + I, solved exactly between events through its modes. When the preset opens, the pump node takes the charge that moves VCTRL by preset_kick_v at preset_kick_s | R1, C1, C2, R3, C3 fitted to the AC run, preset_kick_v, preset_kick_s |
| Lock window | UP sampled a window after each REF edge, DN the same after each FB edge | window |

tests/cases/model_typical.params is the set that the model bench measured at the typical corner (its title line gives
the command and commit). The logic bench uses it, and `make plots` draws the model's cold start at N = 12 from it (doc/cold_start.png).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| range | Regulator, ring, buffers and phase loads at every band code, each code from its own operating point, VCTRL stepped across seven levels (VDD - 0.3 V, 5/8, 9/16, 1/2, 7/16 and 3/8 of VDD, 0.3 V) in four runs side by side (codes 0 to 5, 6 to 12, 13 to 20 and 21 to 31, shared out by their expected CPU, because the low codes and each run's first code take the most time steps), each level read over whole periods of the ring's N0 - N4 crossing (two periods from 5/8 to 3/8 of VDD, one at the window's ends). The regulator alone is then solved at each code with the ring's running current as its load, and every reading is moved to that settled VREG along the ring's own VREG sensitivity. A run whose operating point falls through to ngspice's transient start at one code is made again from that code in an ngspice session of its own (doc/failures/band-run-fast-operating-point.md). Last comes the VCTRL charge step on the code nearest 600 MHz, started on its settled regulator | low_mhz, high_mhz, overlap_pct, edges, Kvco and VREG error of every band |
| model | The model's parameter set measured at this corner (band table, pump current of every code, filter fitted to an AC run with the pump and the ring's VCTRL input, pump leakage, PFD reset pulse, the PFD and pump's charge for short phase errors, lock window, preset levels and the release kick with PRESET falling on the edge where EN rises, the ring's current at two VREG levels, and the regulator and bandgap on that load from a discharged string through a step of eight codes and back, with 600 µs of creep), run four at a time once the band table has ended, then pll_ctrl with the model in Icarus from reset for N = 8 to 12, each followed by 100 µs of standby | per N: band, pump code, bw_mhz, bw_3db_mhz, pm_deg, relock_us; bw_spread over N, table_smoothness_pct |
| loop | The model bench, then N = 12's band and pump code as the logic chose them, the settled tuning curve of that band, the settling run from the preset level, ten transistor cycles started in lock at the ring's own lock voltage with REF 2 ns early, and the model from its own lock with the same step | lock_us, power_mw, transistor_cycles, model_error_pct, model_preset_error_pct, preset_start_model_error_pct |
| phases | Regulator, extracted ring, eight schematic buffers and their phase loads. Each mismatch sample finds its own band for 600 MHz with short runs and measures four cycles at 100 steps a cycle at the VCTRL that the tuning slope predicts from the last of them; the same at 400 MHz, on a band and VCTRL predicted from the 600 MHz point where that prediction is clear. A measuring run more than 1.5% off its target is repeated at a corrected VCTRL, up to three measuring runs in all. The first band's runs start from an operating point solved without the ring's .ic. Later bands borrow the nearest band's start and solve their own only when it fails. The bench fails if core B is more than 5° from 45° after core A | spacing_error_ps, duty_pct of every phase, spacing_error_400_ps, duty_400_pct |
| jitter | At the slow corner: the regulator's VREG at every code, then for 600 MHz (N = 12) and 400 MHz (N = 8) side by side the band nearest the target at VDD/2, its tuning curve and the pump code that the logic would set, the impulse sensitivity from 24 charge kicks of 2 fC on N0 in one transient, `.noise` at 16 bias points of one cycle with the noise current into every phase node, the regulator's output noise, the pump and filter noise at VCTRL, and the divider and PFD edges, each shaped by this corner's loop at that N | rms_400_ps and rms_600_ps (estimates), each source's share at each frequency, and rms_ps, the worse of the two |
| spur | At 600 MHz (N = 12) and 400 MHz (N = 8): the band and lock voltage from the phases bench's short runs, then one run of the regulator, extracted ring, buffers and phase loads with VCTRL stepped to 5/8 of VDD, 50 mV either side of the lock voltage and 3/8 of VDD, and a 50 mV step at the lock voltage. That run gives Kvco at the lock voltage, the gain count and so the pump code that the logic would set, and the ring's VCTRL capacitance. The PFD, pump and filter then run on transistors with REF and FB at 50 MHz from pulse sources through 200 Ω with 50 ps edges and the ring's VCTRL input as a capacitor of the measured value. FB's offset from REF is found by a secant on VCTRL's drift a cycle (at most six runs, to 1 µV a cycle), starting from the offset that nulled the drift at that corner and N. Three operating points of the pump alone, with VOUT held at the lock voltage, give its idle, UP and DN currents. When the idle current alone would drift VCTRL by over 100 µV a cycle, the search starts from the offset whose longer pulse cancels it instead, and the second offset follows from the pulse's current on 27.6 pF. Search runs last five cycles and read the drift from the fourth cycle on, where it has settled to 0.1 µV. When the start was moved by the idle current, the first two search runs are made at once, the second 9.5% of the move further on, and the search goes on from their secant. The run expected to end the search lasts seven cycles, whose last six give the ripple. The N = 12 and N = 8 chains run side by side, so a corner runs at most four ngspice processes | ref_spur_dbc, and per N the spur, Kvco, gain count, pump code, offset, residual drift and the ripple at 50 to 300 MHz |
| lock_window | PFD, pump, filter and lock window with FB stepped late and early, each side bisected to 2.4 ps. No row judges it, so `signoff run` leaves it out, and you run it with `make block BENCH=lock_window` | window_late_ps, window_early_ps |
| logic | The self-checking bench of pll_ctrl around the model on the committed typical parameters, 20 cases, and the reset test | failures, cases, unknown_outputs |
| flow | pll_ctrl through the stock OpenROAD flow on ihp-sg13g2 (flow/run.py), then the routed block timed on its extracted parasitics at the slow and fast libraries, one at a time. It runs once, and its rows are judged at the typical corner | violations, drc_violations, antenna_violations, setup_slack_ns, hold_slack_ns, cells, core_area_um2, cpu_minutes |

The model bench runs six times in CI, because the relock row is judged at 125 °C at every process corner. The
bandwidth and margin come from the linear loop on the fitted filter with the PFD's half-period sampling delay, the
measured current of the chosen pump code and the slope of the chosen band at its lock voltage. bw_mhz is the
crossover of the open-loop gain, and bw_3db_mhz is the closed-loop -3 dB bandwidth beside it.

The closed transistor loop costs about 30 minutes of CPU for each simulated microsecond, so the loop bench uses the
two runs that the specification allows in its place. The settling run starts from the pump's VDD/2 preset, the level
that the logic holds before it closes the loop, with FB 2 ns late, on a regulator and ring that the oscillator run has
settled. It keeps the PFD, pump and filter on transistors and replaces the regulator, ring, buffers and divider by an
oscillator fitted to the tuning curve and VCTRL capacitance measured at the same corner. It gives lock_us, the time
after which every reference cycle's phase error stays within 50 ps of its final value. The bench fails unless every
error of the last 1 µs lies within 50 ps of that window's mean, and the mean lies within 100 ps of zero. The settling
run lasts 2.5 µs after the pre-roll. A run that has not settled by then is made again for 6 µs, so that a lock up to
the 5 µs limit is still measured.

The oscillator run holds the chosen band at the preset level for 280 ns, its regulator started from the VREG, pass
gate and feedback node that the band table solved for that band at VDD/2 (when the preset level lies within 20 mV of
VDD/2). Between its last two 100 ns windows before the sweep, VREG must move less than 0.1 mV and the ring less than
0.05%. A run that fails starts again from the state extrapolated from its own first 280 ns, and then from a 600 ns
start run. The sweep opens with two visits 10 mV either side of the model's lock voltage (or one beside the preset
or capacitance level when that lies between them, the capacitance visit then coming first). The run writes its
record up to there and goes on with the capacitance visit, which steps 50 mV up after 30 ns held at the preset level,
and then with the rest of the sweep. The transistor run starts from the lock voltage interpolated between the two
lock visits, and the whole sweep must give the same lock voltage.

The transistor run starts in lock at that voltage. The regulator is settled, every
filter node is at the transistor ring's own lock voltage for the chosen band, and the preset stays open. The pump is
released half an FB period before the first reference edge, which comes 2 ns before its FB edge. The pre-roll lasts
30 ns and holds a single FB edge, so that placement takes the FB period as 12 ring periods read on PH0 over 10 to
30 ns. The settling run keeps a 50 ns pre-roll and reads the period between two FB edges. The run closes the
whole transistor loop for ten reference cycles, each counted. It must count exactly N clock cycles in every FB period
and correct the first cycle's error in the right sense against the free ring's drift before closing, and it gives
power_mw. The model starts in its own lock on the same band and pump code with the same step, and model_error_pct is
the largest difference of the two phase-error sequences over reference edges 0 to 10, as a percentage of the step.
Beside it the bench prints model_preset_error_pct, the model's frequency at the preset level against the settled
transistor ring there (target 0.2%, because cold start and relock start from that level), and
preset_start_model_error_pct, the model from the preset level against the settling run's first cycles. No row judges
these two.

signoff/ring.toml has one bench, ring (benches/ring_top.sp): the extracted ring with VREG at VDD - 0.15 V through
2 Ω, VCTRL at 0.3 V, every phase node loaded by its two buffer inputs, the divider (held in reset) or a dummy on each
output, and a buf_8 and 50 fF on each output. It counts 20 whole cycles after 20 ns of a 50 ns run and prints
high_mhz.

The spur bench takes each harmonic k of the ripple (peak amplitude A_k, drift removed) as narrowband FM of the ring
and gives its sideband as 20·log10(|Kvco|·A_k / (2·k·50 MHz)). Each harmonic is a separate line at its own offset
from the carrier, so ref_spur_dbc is the worst line over the first six harmonics and both N, not their sum. The
first harmonic is the worst at every corner. The ring's VCTRL input is a capacitor rather than the running ring,
because the held loop costs about 4 CPU minutes a simulated microsecond and the whole transistor loop about 30.
`make spur-ring` holds the loop again at N = 12 with the running ring on VCTRL in place of the capacitor, from the
capacitor's offset, and reads VCTRL's drift as its mean over the ring's last cycle, because the ring kicks VCTRL at
eight times its own frequency (doc/failures/spur-ring-drift-sampling.md). With the ring the spur is -55.87 dBc against
-56.81 with the capacitor at typical (commit f2f2d00) and -55.10 against -55.16 at slow (commit 68ce99f), extracted
ring, other blocks schematic (doc/runs/spur-running-ring-typical.txt and -slow.txt). The ring's kick itself lies at
4.81 to 4.84 GHz, 883 µV at typical and 315 µV at slow. The fast corner and N = 8 were not run with the running ring.

| Corner | N | Band | Lock voltage | Kvco | Gain count | Pump code | FB after REF | Ripple at 50 MHz | Spur |
|---|---|---|---|---|---|---|---|---|---|
| typical | 12 | 20 | 0.583 V | -288 MHz/V | 141 | 5 | 35.5 ps | 468 µV | -57.4 dBc |
| typical | 8 | 13 | 0.566 V | -191 MHz/V | 147 | 5 | 39.9 ps | 473 µV | -60.9 dBc |
| slow | 12 | 23 | 0.471 V | -275 MHz/V | 139 | 5 | 57.7 ps | 649 µV | -55.0 dBc |
| slow | 8 | 15 | 0.474 V | -249 MHz/V | 158 | 4 | 59.1 ps | 607 µV | -56.4 dBc |
| fast | 12 | 16 | 0.643 V | -223 MHz/V | 132 | 5 | 24.9 ps | 370 µV | -61.7 dBc |
| fast | 8 | 9 | 0.555 V | -178 MHz/V | 133 | 5 | 45.1 ps | 396 µV | -63.1 dBc |

The table comes from the spur bench of the CI run of commit fb34507, with the extracted ring in the tuning runs and
the PFD, pump, filter, regulator and bandgap on their schematics. The measured VCTRL load of the ring is 107 to 122 fF.

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices are silent in a transient,
so the bench combines the ring's impulse sensitivity with the device noise of `.noise` runs, assuming that every phase
node has N0's sensitivity shifted by its own delay (kicks on N1 agreed within 0.7%), that the reference is clean, and
that the pump's noise enters only during the PFD's reset pulse. The phase buffers' own edge noise is left out.
The kick reading is sensitive to the transient's numerics: two runs of band 25 at 600 MHz whose held VREG differed by
30 µV gave the ring's share as 3.20 and 3.02 ps, with the sensitivity's mean 0.6% and 8% from the steady-current
check (slow corner, commits 8029f2b and 3563208).

Each block also has its own testbenches, benches/BLOCK_*.sp, written while it was designed. They run through
`signoff sim` on runs/long.toml, a configuration outside signoff/ that includes the locked corners. Run one at one
corner with `make block BENCH=ring_tune CORNER=slow`. These are not part of the sign-off.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and its row must then fail.
The figures below come from the fault runs of the CI run of commit fb34507 (extracted ring, the other blocks on their
schematics).

| Patch | Slip | Row that catches it |
|---|---|---|
| logic_slip_bound.patch | The lock detector takes a move of three counts as a slip, not two | logic_bench |
| circuit_pump_reference_diode.patch | The pump's reference diode drawn at a quarter of its width, so every code gives about four times its current | loop_bandwidth (5.16 to 6.66 MHz over corners and N) |
| circuit_pump_sink_unit_drain.patch | The drain of the pump's base sink unit wired to VOUT instead of the sink tail, a steady 6.25 µA leak that the loop cancels with a DN pulse of 3.1 to 4.2 ns each cycle | reference_spur (-16.6, -18.6 and -17.2 dBc at typical, slow and fast) |
| layout_coupler_source.patch | One coupler source drawn to the wrong phase track | lvs of signoff/ring.toml |

## Bandgap reference

circuits/bandgap.sp is a current-mode bandgap on the kit's npn13G2 (1:8 emitters, rppd resistors, an NMOS
amplifier and a start-up that cannot leave it at zero current). It runs from EN_REG. IREF_STRING sources 12.5 µA at
typical into the regulator's string, so code 0 sits at 0.508 V and each code 2.18% above the one below, whatever the
supply. IREF_PUMP sources 25 µA into the pump's reference diode, so Icp·R1 is a constant times V_BG. Both are V_BG over
an rppd resistance, and VBG gives about 0.6 V and is left open. doc/runs/bandgap.md has the block's own figures and
doc/runs/reference.md the regulator and pump before and after the connection.

The bandgap's branches carry 6.25 µA, so its current is noisy, and a current-fed string turns that noise into tap
noise at the string's full resistance. Six cap_cmim units on IREF with 16 kΩ in series filter it above 57 kHz. The
start from enable waits for the filter, and so does a band step, because the tap tree's charge at each step comes
through the string from the filter's capacitors. The logic therefore waits 10 µs after enable and 8 µs after each
band step (doc/failures/reference-string-noise.md, doc/failures/regulator-settle-string-filter.md).

The string holds VREG's ratio to V_BG, not the ring's frequency. Its coefficient is +18 to +57 ppm/K, most of it the
tap tree's leakage into the string at 125 °C, while the extracted ring at typical would need -321 to +632 ppm/K from
VREG 0.61 to 1.05 V to hold its frequency. The bands from 400 to 600 MHz therefore drift +6.9 to -7.5% from -40 to
125 °C at a fixed VCTRL (ring_tune at -40 and 125 °C, typical corner only), and no single PTAT term narrows that. The
fine range does not always take up that drift. At 400 MHz at the fast process, a band chosen at one end of the
temperature range needs VCTRL outside its 0.3 V to VDD - 0.3 V window at the other end, so recalibrate after a change
of temperature (write CONTROL bit 1). The bandgap's string current rejects a supply change by only 18.9 to 22.5 dB
at 1 MHz (doc/failures/bandgap-supply-rejection.md), which adds to the regulator's pass-through in the supply step.

At the slow corner the bandgap's operating point is fragile in decks that also start the ring from an .ic. The loop
bench's settling run needed gmin stepping (doc/failures/loop-settling-slow-operating-point.md). The phases bench solves
the operating point without the ring's .ic first and starts its runs from it, and it fails a run that still needs
ngspice's fallback start (doc/failures/phases-slow-sample-operating-point.md).

| Figure | Worst | Where |
|---|---|---|
| VBG | 0.5990 to 0.6076 V | fast and slow-cold |
| VBG span, -40 to 125 °C | 2.26 mV (22.9 ppm/K) | fast |
| IREF_STRING, -40 to 125 °C | -167 to -203 ppm/K | fast and slow |
| VBG against supply, 1.14 to 1.26 V | -23.8 mV/V | fast |
| VBG rejection at 0.1, 1 and 20 MHz | 29.4, 24.9, 31.7 dB | slow-cold, slow, fast |
| Start-up to 1%, VDD ramped in 1 µs | 1.41 µs | slow |
| Supply current | 70.2 µA (under 12 nA with EN low) | fast |

The figures come from the schematic with `signoff sim runs/long.toml bandgap --corner X -j 1` at typical, slow and
fast and with `--corner slow --at temp=-40` at the slow-cold crossing.

## Known limitations

The ring does not start from rest when VREG comes up directly to 0.55 V or less, and at 0.6 V core B can settle 84
to 98° after core A (ring start bench). The logic therefore starts the ring at band 31 and waits 10 µs before it
searches. A running ring keeps its 45° spacing when VREG is then lowered to 0.5 V. From rest on the regulator at band 31 the extracted ring
reaches its 45° mode (44.8 to 45.2°) and VREG settles to 5 mV within 1.53 µs at fast, 2.28 µs at typical, 2.92 µs at
slow and 3.20 µs at the slow-cold crossing (ss, -40 °C, 1.14 V), inside the logic's start time (`signoff sim
runs/long.toml ring_start --at modes=0`, extracted ring, doc/runs/ring-start-*-extracted.txt). Those runs predate
the bandgap's connection. With the bandgap and its string filter, the slow-cold start reaches the 45° mode at 1.95 µs
while VREG is still rising under the filter, 0.881 V at 3.5 µs where the bench stops, so that run does not time
VREG's settling (doc/runs/ring-start-slow-cold-reference.txt). That run raises EN with the supply already up, from the
string filter's DC level, so it does not give the start from a supply ramp, where the logic holds the regulator
enabled in reset, the filter starts empty and the ring starts later. The logic bench checks that the regulator comes
up only at band 31. At typical, with the buffers on the ring and VREG forced, a ring started from a running state reaches
44.0° at 0.5 V and 44.9° at 0.7 V, while three of the ten cases stopped on a time step error in the bench and the cases
at 0.8 V and above were cut off by the run's time limit (doc/runs/ring-start-typical-modes.txt).

Until the bandgap was connected VREG was a fixed fraction of VDD, so a band chosen at one supply moved by about 10% in
VREG between 1.14 V and 1.26 V, which the VCTRL window could not follow: calibrated at the fast process, 1.26 V and
-40 °C and ramped to 125 °C and 1.14 V, the chosen band ran 21.1% slower at the same VCTRL against a fine range of
11.2%, and the model held lock only with VCTRL 28 mV under the window (doc/failures/drift-vctrl-below-window.md). With
the string fed from the bandgap, the same drift moves the chosen band (16) by -2.8% at fixed VCTRL against a fine range
of 10.4% slower and 14.4% faster; VCTRL ran from 0.555 to 0.592 V, 255 mV above the window's floor at its least, and
lock held with no recalibration (`make drift` at commit d293281, block measurements on the extracted ring with the
other blocks on their schematics, ramp on the model, doc/runs/drift.txt). Only that one drift, fast process from cold
and high supply to hot and low supply, was run.

With the bandgap feeding the string, a supply ramp of ±5% keeps the loop in lock without a recalibration. `make
supply-ramp` calibrates the model at the typical process and 27 °C at one supply end and ramps it over 300 µs to the
other, with the block measurements on the extracted ring at both ends (commit b1463e0, doc/runs/supply-ramp.txt).
Only the typical process was run.

| Ramp | Band | Band's change at fixed VCTRL | VCTRL used | Least margin to the window | Lock |
|---|---|---|---|---|---|
| 1.26 V to 1.14 V | 21 | +0.25% at 0.668 V | 0.668 to 0.678 V | 368 mV to 0.3 V, 162 mV to VDD - 0.3 V | held |
| 1.14 V to 1.26 V | 20 | +0.13% at 0.549 V | 0.549 to 0.550 V | 249 mV to 0.3 V, 291 mV to VDD - 0.3 V | held |

Before the bandgap the same ramps moved the band by -23.2% and +28.0%, and VCTRL left the window at 61% and 45% of
the ramp (doc/failures/supply-ramp-before-bandgap.md).

The regulator gives most of the jitter estimate, and 400 MHz is the worse end of the range. VREG's noise gives about
the same phase noise in radians at both ends, and a radian is 1.5 times more time at 400 MHz. At the slow corner VREG
carries 235 nV/√Hz at 100 kHz and 13.2 nV/√Hz at 1 MHz on band 17, which gives 12.12 ps of a 13.06 ps estimate at
400 MHz, and 8.33 ps of 9.21 ps at 600 MHz on band 25 (jitter bench in the CI run of commit fb34507, extracted
ring, estimates). The row is met with 0.94 ps to spare and the 11 ps stretch row is missed. Most of
the regulator's share is the bandgap's current noise on the string, and the rest the error amplifier's noise, which
VREG carries doubled (doc/failures/jitter-400mhz-regulator-noise.md). The regulator is over its 3 ps share.

The regulator passes most of a fast supply change to VREG. Its rejection from 0.1 to 20 MHz is 0.22 dB at its worst
code (code 0) at typical, against the plan's 24 dB, and three redesigns of its compensation and pass device reached at most
8.9 to 20.8 dB while breaking its settling, ringing or noise (doc/runs/regulator.md).

A 10 mV step on VDD therefore moves the outputs by almost 2 ns, against the plan's 50 ps. `make supply-step
CORNER=typical` closes the whole transistor loop in lock on band 21 at 0.660 V, steps VDD by 10 mV over 1 ns through
0.1 Ω 0.88 µs after closing, and measures every output against REF at each reference cycle for 1.5 µs more (commit
b1463e0, extracted ring, every other block on its schematic, doc/runs/supply-step-typical.txt). Only the typical
corner was run.

| Figure | Value |
|---|---|
| Peak phase error, worst of PH0 to PH7 | 1928 ps (PH6), the eight outputs within 17 ps of each other |
| PH0 at its peak | 1915 ps early, 161 ns after the step |
| VREG's largest move | +7.57 mV at 41 ns, within 1 mV of its final level from 581 ns, final +0.06 mV |
| VCTRL's largest move | +46.9 mV at 261 ns, final -2.3 mV |
| PH0 after the peak | 951 ps late at 781 ns, and 102 ps from its level before the step when the run ends |
| Spread before the step | 18.6 ps over 300 ns |

The bench fails its own checks of the spread before the step (10 ps) and of the return to within 20 ps, which the
run was too short to show. doc/failures/supply-step-regulator-pass-through.md compares it with a short run before
the bandgap fed the string (1849 ps).

The phase buffers' input offset is 16 mV sigma at the slow corner (buffer_offset bench), so phase spacing and duty
cycle miss their rows over mismatch. With the buffers held free of mismatch the ring alone gives 3.3 to 4.6 ps.
doc/failures/buffer-offset-redesign.md records the variants tried.

The gain count averages the band's slope between 3/8 and 5/8 of VDD, and that slope changes up to 1.8 times across
VDD/2. On the settled band table the crossover spreads by 1.32 to 1 over N at typical (1.45 MHz at N = 12 on band
21 to 1.92 MHz at N = 10, pump code 5), 1.18 at slow, 1.24 at fast, 1.26 at typical at 125 °C and 1.13 at fast at
125 °C (bw_spread of the model bench, the typical figure from the CI run of commit 2cfa204 and the others from that
of c2fe40a). Typical is over the 1.3 to 1 aimed for. `make gain-count` replays the calibration on the model bench's
parameter sets for other placements of the count (doc/failures/gain-count-spread.md). On the sets of the CI run of
2cfa204, presets nearer VDD/2 (1/2 to 5/8, or 7/16 to 9/16 counted twice as long) still give 1.33 at typical,
because the loops lock between 0.58 and 0.69 V there. A third count at VDD/2, with the pump code taken from the slope
of the parabola through the three counts at the lock, gives 1.18 at worst over every corner (1.26 with any count one
off) and needs no new preset tap. It is not built, so the case stays open as gain-count-spread in `signoff/pending`.
Before the table was read settled the spread reached 1.48 to 1 at typical.

Releasing the pump's preset moves VCTRL by 1.7 mV at most at typical, slow and fast and 1.1 mV at slow and -40 °C
(`make block BENCH=charge_pump_preset CORNER=...`, schematic pump, bandgap and filter, commit 2287cbd), against 57 mV
before. The output switch (4 µm and 8 µm, about 0.7 kΩ at typical) opens first and carries half-size dummies switched
in antiphase, the taps open and the string stops about 1 and 2.5 ns later, and the pump's current arrays keep running
through the release. The model bench measures the release at its corner and the model carries it (preset_kick_v).
Leaving standby still starts the arrays on EN alone, which moved VCTRL by +5.8 and -8.1 mV in a hand-run deck at
typical that no bench repeats (doc/failures/charge_pump-preset-kick.md).

## Longer runs

These runs take too long for CI. They run through `signoff sim` on runs/long.toml, which includes the locked
corners, one corner and one core at a time, and their results are kept in doc/runs/, failures too. Paths in those records are given from the project's root.

| Command | What it runs |
|---|---|
| `make loop-whole` | The loop bench with the whole transistor loop for 4.5 µs after closing, judged like the settling run (about two hours of CPU) |
| `make settle CORNER=slow` | VREG settling to 1 mV after band steps 0 to 31 and 31 to 0, on the regulator, ring, buffers and phase loads |
| `make drift` | The model calibrated at the fast process, 1.26 V and -40 C, then ramped over 200 µs to its block measurements at 125 C and 1.14 V without a recalibration (doc/runs/drift.txt) |
| `make supply-step CORNER=typical` | The whole transistor loop at N = 12 started in lock on the calibrated band, with VDD stepped by 10 mV over 1 ns through 0.1 Ω about 0.9 µs after closing and run 1.5 µs on, and the phase error of PH0 to PH7 against REF at every reference cycle (doc/runs/supply-step-CORNER.txt, 82.5 CPU minutes at typical) |
| `make spur-ring CORNER=slow` | The spur bench's held loop at N = 12 again with the running ring on VCTRL in place of its capacitance (doc/runs/spur-running-ring-CORNER.txt, 13 to 18 CPU minutes) |
| `make supply-ramp` | The model calibrated at the typical process and 27 C at 1.26 V, then ramped over 300 µs to its block measurements at 1.14 V without a recalibration, and the same from 1.14 V to 1.26 V (doc/runs/supply-ramp.txt) |
| `make -j2 crossings` | Each block's shortest bench at the crossings of the specification's ranges, doc/runs/crossings.md |
| `make block BENCH=name CORNER=slow` | One block bench at one corner (divider_need and divider_margin give the divider's speed against the ring, doc/runs/divider.md) |
| `make gain-count` | The crossover spread over N for each placement of the gain count, from the model bench's parameter sets of the last `make signoff` (GAIN_PARAMS names others), doc/failures/gain-count-spread.md |
| `make plots` | The tuning curves and lock transient from the typical corner of the last `make signoff`, the model's cold start at N = 12 from tests/cases/model_typical.params, the phase noise by source at the worse output frequency of the slow corner's jitter run, the ring layout from build/layout/ring.gds, and the routed control logic from build/flow |

doc/runs/loop-whole.txt predates the preset start and the settled regulator of the loop bench, and was not run
again.

## Crossings

Each block's shortest bench was run once, outside CI, where the specification's ranges cross the locked corners: slow
and cold (ss, -40 °C, 1.14 V, passives wcs), fast and hot at low supply (ff, 125 °C, 1.14 V, passives bcs), and the
passives swapped against the transistors at the transistor corner's own supply and temperature (ss with bcs passives,
ff with wcs passives). `make -j2 crossings` runs them through `signoff sim runs/crossings.toml` and writes
doc/runs/crossings.md, with one record for each run in doc/runs/crossings/. The ring runs extracted and the other
blocks on their schematics.

| Block | Bench | slow-cold | fast-hot-low | slow-bcs | fast-wcs |
|---|---|---|---|---|---|
| ring | ring_phase (extracted) | works | works | works | works |
| buffer | buffer_duty | works | works | works | works |
| regulator | regulator_static | works | works | works | works |
| pfd | pfd_transfer | works | works | works | works |
| charge_pump | charge_pump_dc | works | works | works | works |
| loop_filter | loop_filter_ac | works | works | works | works |
| divider | divider_count | works | works | works | works |
| divider | divider_need (extracted ring) | works | works | works | works |
| lock_window | lock_window | works | works | works | works |

The regulator first missed half a code step at code 0 at fast-hot-low, because the hot fast pass device leaks more than
code 0's light ring load. A 2.5 kΩ minimum load on VREG mends it, 4.25 mV or 0.38 of a code step (commit a8e4e6a,
doc/failures/regulator-fast-hot-low-code0.md). divider_need first
stopped at slow-cold on its operating point with VCTRL forced to 0 V, and counts right there since its deck ramps
VCTRL to the forced level (doc/failures/divider_need-slow-cold-operating-point.md). With the passives swapped, Icp·R1
spans 0.622 to 0.653 V with the pump fed from the bandgap, against 0.629 to 0.644 V at the locked corners. The ring's
start from rest (ring_start) was run at the slow-cold crossing and the three corners, and the model, loop and range
benches were not run at the crossings.

