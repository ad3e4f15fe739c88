# Block benches at the crossings

The locked corners pair slow transistors with heat and fast ones with cold, each at its own end of the supply range
and with passives of the same side. Every block's shortest bench is also run once, outside CI, where the
specification's ranges cross the other way:

| Crossing | Transistors | Temperature | Supply | Passives (res, cap, hbt) | signoff sim arguments |
|---|---|---|---|---|---|
| slow-cold | ss | -40 °C | 1.14 V | wcs | `--corner slow --at temp=-40` |
| fast-hot-low | ff | 125 °C | 1.14 V | bcs | `--corner fast --at temp=125 --at vdd=1.14` |
| slow-bcs | ss | 125 °C | 1.14 V | bcs | `--corner slow_bcs` |
| fast-wcs | ff | -40 °C | 1.26 V | wcs | `--corner fast_wcs` |
| typical, for comparison | tt | 27 °C | 1.2 V | typical | `--corner typical` |

The two passives crossings keep the transistor corner's own supply and temperature and swap only the passives, so
each differs from a locked corner in one respect. They are [[corner]] entries of runs/crossings.toml, which includes
runs/long.toml and through it the locked limits, and signoff writes their model headers as it does for the locked
corners.

Run them all with:

    make -j2 crossings

Each run writes one record to doc/runs/crossings/, named BENCH.CROSSING.txt. Its first line names the command, the
commit and the netlists (the ring extracted with capacitance only, the other blocks on their schematics with
estimated wire loads). Then come the exit status, the CPU seconds and every "name = value" line of the bench's log,
and last what `signoff sim` printed. A run that stops is recorded in the same way. `tools/crossings.py table` then
judges each record against the block's own need and writes the table below. It exits non-zero when a run stopped
or a record is missing or garbled.

## Needs

Each figure is judged against the block's own need, which strobe/crossings.py gives once with its source. The
generated table under "Need of each figure" lists them. A figure marked "recorded" has no target and is kept only
to compare with the typical run.

The ring's start from rest and the regulator's settling are judged by ring_start and settle, which take 40 to 120
CPU minutes a run and are not part of this set. ring_start was run at the slow-cold crossing alone
(doc/runs/ring-start-slow-cold-extracted.txt).

## Loop gain at the crossings

The loop's crossover follows Icp·R1. The products below multiply the UP current at code 7 and mid-window
(charge_pump_dc) by R1 (loop_filter_ac) from the records of the same crossing, both on the schematic. The pump's
reference now comes from the bandgap (commit 972b504), whose current is V_BG over rppd like R1, so the product holds
within 0.622 to 0.653 V at every crossing. The earlier column is the pump with its (VDD - VGS)/Rref reference (commit
c5a2a64), and doc/runs/reference.md gives the same products at the locked corners (0.629 to 0.644 V, 0.553 to 0.707 V
before).

| Crossing | Icp at code 7 | R1 | Icp·R1 | Icp·R1 with the earlier reference |
|---|---|---|---|---|
| typical | 50.5 µA | 12.60 kΩ | 0.636 V | 0.627 V |
| slow-cold | 45.8 µA | 13.73 kΩ | 0.629 V | 0.553 V |
| fast-hot-low | 55.0 µA | 11.57 kΩ | 0.637 V | 0.598 V |
| slow-bcs | 53.7 µA | 11.57 kΩ | 0.622 V | 0.531 V |
| fast-wcs | 47.5 µA | 13.73 kΩ | 0.653 V | 0.730 V |

The model bench was not run at the crossings, nor again at the locked corners with the connected reference.

## Results

The Typical column gives the typical run's value of each figure. All 36 crossing runs work. divider_need first
stopped at slow-cold on its operating point with VCTRL forced to 0 V
(doc/failures/divider_need-slow-cold-operating-point.md). Its deck now ramps VCTRL from VDD/2 to the forced level, and
its five runs were made again on that deck (commits 3d2ba94 and 43cd8aa). The charge_pump_dc runs were made again on
commit 972b504, with the bandgap feeding the string and the pump. The five regulator_static runs were made again on
commit a8e4e6a, which adds the regulator's minimum load and centres its string (doc/runs/regulator.md), and took 2.4
CPU minutes. Their bias_ua_code16 now includes the 0.29 mA that the minimum load draws at code 16. The other runs are
from commit c5a2a64. The first 45 runs took 134 CPU minutes, most of it in divider_need and lock_window (about 50
minutes each), and the five divider_need runs again took 62 CPU minutes.

<!-- table -->

Written by `tools/crossings.py table` from the records of commit 3d2ba94, 43cd8aa, 972b504, a8e4e6a, c5a2a64.

| Block | Bench | Crossing | Key figures | Typical | Verdict |
|---|---|---|---|---|---|
| ring | ring_phase | slow-cold | freq_at_vreg_600_mhz 599.8 MHz<br>vreg_600mhz_v 0.827 V<br>spacing_error_ps 0.84 ps<br>i_vreg_ma 1.010 mA<br>vctrl_cin_ff 130.9 fF | 599.6 MHz<br>0.785 V<br>1.21 ps<br>1.058 mA<br>107.4 fF | works |
| ring | ring_phase | fast-hot-low | freq_at_vreg_600_mhz 600.4 MHz<br>vreg_600mhz_v 0.725 V<br>spacing_error_ps 1.25 ps<br>i_vreg_ma 1.106 mA<br>vctrl_cin_ff 124.2 fF | 599.6 MHz<br>0.785 V<br>1.21 ps<br>1.058 mA<br>107.4 fF | works |
| ring | ring_phase | slow-bcs | freq_at_vreg_600_mhz 600.0 MHz<br>vreg_600mhz_v 0.862 V<br>spacing_error_ps 0.96 ps<br>i_vreg_ma 1.169 mA<br>vctrl_cin_ff 115.0 fF | 599.6 MHz<br>0.785 V<br>1.21 ps<br>1.058 mA<br>107.4 fF | works |
| ring | ring_phase | fast-wcs | freq_at_vreg_600_mhz 600.0 MHz<br>vreg_600mhz_v 0.720 V<br>spacing_error_ps 1.46 ps<br>i_vreg_ma 1.018 mA<br>vctrl_cin_ff 123.9 fF | 599.6 MHz<br>0.785 V<br>1.21 ps<br>1.058 mA<br>107.4 fF | works |
| buffer | buffer_duty | slow-cold | duty_pct 49.54 to 50.18 % (24 values)<br>measure_failures 0<br>delay_ps 315.5 to 478.9 ps | 49.26 to 50.09 % (24 values)<br>0<br>234.2 to 328.8 ps | works |
| buffer | buffer_duty | fast-hot-low | duty_pct 49.52 to 50.41 % (24 values)<br>measure_failures 0<br>delay_ps 204.4 to 293.2 ps | 49.26 to 50.09 % (24 values)<br>0<br>234.2 to 328.8 ps | works |
| buffer | buffer_duty | slow-bcs | duty_pct 49.44 to 50.30 % (24 values)<br>measure_failures 0<br>delay_ps 304.4 to 417.3 ps | 49.26 to 50.09 % (24 values)<br>0<br>234.2 to 328.8 ps | works |
| buffer | buffer_duty | fast-wcs | duty_pct 49.33 to 50.15 % (24 values)<br>measure_failures 0<br>delay_ps 180.8 to 269.3 ps | 49.26 to 50.09 % (24 values)<br>0<br>234.2 to 328.8 ps | works |
| regulator | regulator_static | slow-cold | error_mv 3.51 mV at code 31, 0.18 of a code step<br>vreg_code0 0.5100 V<br>bias_ua_code16 369.3 uA | -4.73 mV at code 31, 0.22 of a code step<br>0.5056 V<br>422.7 uA | works |
| regulator | regulator_static | fast-hot-low | error_mv 4.25 mV at code 0, 0.38 of a code step<br>vreg_code0 0.5122 V<br>bias_ua_code16 489.0 uA | -4.73 mV at code 31, 0.22 of a code step<br>0.5056 V<br>422.7 uA | works |
| regulator | regulator_static | slow-bcs | error_mv -3.42 mV at code 31, 0.16 of a code step<br>vreg_code0 0.5081 V<br>bias_ua_code16 471.3 uA | -4.73 mV at code 31, 0.22 of a code step<br>0.5056 V<br>422.7 uA | works |
| regulator | regulator_static | fast-wcs | error_mv -5.55 mV at code 31, 0.32 of a code step<br>vreg_code0 0.5044 V<br>bias_ua_code16 383.7 uA | -4.73 mV at code 31, 0.22 of a code step<br>0.5056 V<br>422.7 uA | works |
| pfd | pfd_transfer | slow-cold | pfd_diff_ps 1.02 ps at 1 ps, 23 offsets<br>pfd_measure_failures 0<br>pfd_min_up_ps 791 ps<br>pfd_reset_delay_ps 442 ps | 1.01 ps at 1 ps, 23 offsets<br>0<br>574 ps<br>321 ps | works |
| pfd | pfd_transfer | fast-hot-low | pfd_diff_ps 1.01 ps at 1 ps, 23 offsets<br>pfd_measure_failures 0<br>pfd_min_up_ps 522 ps<br>pfd_reset_delay_ps 293 ps | 1.01 ps at 1 ps, 23 offsets<br>0<br>574 ps<br>321 ps | works |
| pfd | pfd_transfer | slow-bcs | pfd_diff_ps 1.01 ps at 1 ps, 23 offsets<br>pfd_measure_failures 0<br>pfd_min_up_ps 805 ps<br>pfd_reset_delay_ps 451 ps | 1.01 ps at 1 ps, 23 offsets<br>0<br>574 ps<br>321 ps | works |
| pfd | pfd_transfer | fast-wcs | pfd_diff_ps 1.00 ps at 1 ps, 23 offsets<br>pfd_measure_failures 0<br>pfd_min_up_ps 415 ps<br>pfd_reset_delay_ps 232 ps | 1.01 ps at 1 ps, 23 offsets<br>0<br>574 ps<br>321 ps | works |
| charge_pump | charge_pump_dc | slow-cold | up/down_amps_at_mid_code7 45.8 / 45.5 uA<br>worst_step_ratio_from_50ua 1.125<br>leakage_amps_worst 13 pA<br>worst_mismatch_pct 1.36 % | 50.5 / 50.3 uA<br>1.125<br>47 pA<br>0.74 % | works |
| charge_pump | charge_pump_dc | fast-hot-low | up/down_amps_at_mid_code7 55.0 / 54.6 uA<br>worst_step_ratio_from_50ua 1.125<br>leakage_amps_worst 236 pA<br>worst_mismatch_pct 1.63 % | 50.5 / 50.3 uA<br>1.125<br>47 pA<br>0.74 % | works |
| charge_pump | charge_pump_dc | slow-bcs | up/down_amps_at_mid_code7 53.7 / 53.0 uA<br>worst_step_ratio_from_50ua 1.125<br>leakage_amps_worst 98 pA<br>worst_mismatch_pct 1.87 % | 50.5 / 50.3 uA<br>1.125<br>47 pA<br>0.74 % | works |
| charge_pump | charge_pump_dc | fast-wcs | up/down_amps_at_mid_code7 47.5 / 48.1 uA<br>worst_step_ratio_from_50ua 1.125<br>leakage_amps_worst 81 pA<br>worst_mismatch_pct 1.75 % | 50.5 / 50.3 uA<br>1.125<br>47 pA<br>0.74 % | works |
| loop_filter | loop_filter_ac | slow-cold | pole3_hz 51.3 MHz<br>zero_hz 0.442 MHz<br>pole2_hz 21.6 MHz<br>r1_ohms 13.73 kOhm | 61.2 MHz<br>0.529 MHz<br>24.7 MHz<br>12.60 kOhm | works |
| loop_filter | loop_filter_ac | fast-hot-low | pole3_hz 73.7 MHz<br>zero_hz 0.641 MHz<br>pole2_hz 27.4 MHz<br>r1_ohms 11.57 kOhm | 61.2 MHz<br>0.529 MHz<br>24.7 MHz<br>12.60 kOhm | works |
| loop_filter | loop_filter_ac | slow-bcs | pole3_hz 73.7 MHz<br>zero_hz 0.641 MHz<br>pole2_hz 26.9 MHz<br>r1_ohms 11.57 kOhm | 61.2 MHz<br>0.529 MHz<br>24.7 MHz<br>12.60 kOhm | works |
| loop_filter | loop_filter_ac | fast-wcs | pole3_hz 51.3 MHz<br>zero_hz 0.441 MHz<br>pole2_hz 22.7 MHz<br>r1_ohms 13.73 kOhm | 61.2 MHz<br>0.529 MHz<br>24.7 MHz<br>12.60 kOhm | works |
| divider | divider_count | slow-cold | n_measured worst 0.000 cycles from N<br>divider_measure_failures 0<br>clk_to_fb_ps_12 534 ps | worst 0.000 cycles from N<br>0<br>396 ps | works |
| divider | divider_count | fast-hot-low | n_measured worst 0.000 cycles from N<br>divider_measure_failures 0<br>clk_to_fb_ps_12 363 ps | worst 0.000 cycles from N<br>0<br>396 ps | works |
| divider | divider_count | slow-bcs | n_measured worst 0.000 cycles from N<br>divider_measure_failures 0<br>clk_to_fb_ps_12 542 ps | worst 0.000 cycles from N<br>0<br>396 ps | works |
| divider | divider_count | fast-wcs | n_measured worst 0.000 cycles from N<br>divider_measure_failures 0<br>clk_to_fb_ps_12 289 ps | worst 0.000 cycles from N<br>0<br>396 ps | works |
| divider | divider_need | slow-cold | fb_cycles 12.006, 7.999, 12.013<br>divider_need_failures 0<br>divider_need_mhz 809 MHz<br>band_n12 22 | 12.008, 8.008, 12.020<br>0<br>885 MHz<br>17 | works |
| divider | divider_need | fast-hot-low | fb_cycles 12.008, 8.009, 12.031<br>divider_need_failures 0<br>divider_need_mhz 949 MHz<br>band_n12 15 | 12.008, 8.008, 12.020<br>0<br>885 MHz<br>17 | works |
| divider | divider_need | slow-bcs | fb_cycles 12.005, 7.997, 12.022<br>divider_need_failures 0<br>divider_need_mhz 901 MHz<br>band_n12 24 | 12.008, 8.008, 12.020<br>0<br>885 MHz<br>17 | works |
| divider | divider_need | fast-wcs | fb_cycles 12.000, 8.000, 12.014<br>divider_need_failures 0<br>divider_need_mhz 907 MHz<br>band_n12 11 | 12.008, 8.008, 12.020<br>0<br>885 MHz<br>17 | works |
| lock_window | lock_window | slow-cold | window_late/early_ps 884 / 884 ps<br>failures 0, zero offset and RSTB right<br>delay_ps 2133 ps | 991 / 994 ps<br>0, zero offset and RSTB right<br>1897 ps | works |
| lock_window | lock_window | fast-hot-low | window_late/early_ps 1270 / 1272 ps<br>failures 0, zero offset and RSTB right<br>delay_ps 2085 ps | 991 / 994 ps<br>0, zero offset and RSTB right<br>1897 ps | works |
| lock_window | lock_window | slow-bcs | window_late/early_ps 1445 / 1450 ps<br>failures 0, zero offset and RSTB right<br>delay_ps 2720 ps | 991 / 994 ps<br>0, zero offset and RSTB right<br>1897 ps | works |
| lock_window | lock_window | fast-wcs | window_late/early_ps 732 / 732 ps<br>failures 0, zero offset and RSTB right<br>delay_ps 1388 ps | 991 / 994 ps<br>0, zero offset and RSTB right<br>1897 ps | works |

## Need of each figure

| Bench | Figure | Need | Source |
|---|---|---|---|
| ring_phase | freq_at_vreg_600_mhz | 600 ± 1.2 MHz found | the architecture, Blocks (regulator's top) and Budgets (ring and coupler's share of the phase spacing) |
| ring_phase | vreg_600mhz_v | at most 0.990 V, the regulator's top | the architecture, Blocks (regulator's top) and Budgets (ring and coupler's share of the phase spacing) |
| ring_phase | spacing_error_ps | at most 3 ps (45° mode) | the architecture, Blocks (regulator's top) and Budgets (ring and coupler's share of the phase spacing) |
| ring_phase | i_vreg_ma | recorded |  |
| ring_phase | vctrl_cin_ff | recorded |  |
| buffer_duty | duty_pct | 50 ± 1.2 % | the architecture, Budgets (the buffers' share of the duty cycle) |
| buffer_duty | measure_failures | 0 | the architecture, Budgets (the buffers' share of the duty cycle) |
| buffer_duty | delay_ps | recorded |  |
| regulator_static | error_mv | within half a code step at every code | the string's ratio of 1.0218 a code, and the architecture, Blocks (ring and buffers work from 0.5 V) |
| regulator_static | vreg_code0 | at least 0.5 V | the string's ratio of 1.0218 a code, and the architecture, Blocks (ring and buffers work from 0.5 V) |
| regulator_static | bias_ua_code16 | recorded |  |
| pfd_transfer | pfd_diff_ps | same sign as the offset, at least 0.5 of it from 10 ps | a tristate PFD's transfer, with no dead zone |
| pfd_transfer | pfd_measure_failures | 0 | a tristate PFD's transfer, with no dead zone |
| pfd_transfer | pfd_min_up_ps | recorded |  |
| pfd_transfer | pfd_reset_delay_ps | recorded |  |
| charge_pump_dc | up/down_amps_at_mid_code7 | 39.1 to 63.3 uA (locked corners) | code 7 at the locked corners, where the model met the bandwidth and margin rows, and the architecture, Loop parameters and Budgets (relock) |
| charge_pump_dc | worst_step_ratio_from_50ua | at most 1.14 | code 7 at the locked corners, where the model met the bandwidth and margin rows, and the architecture, Loop parameters and Budgets (relock) |
| charge_pump_dc | leakage_amps_worst | under 1 nA | code 7 at the locked corners, where the model met the bandwidth and margin rows, and the architecture, Loop parameters and Budgets (relock) |
| charge_pump_dc | worst_mismatch_pct | recorded |  |
| loop_filter_ac | pole3_hz | at least 40 MHz | the architecture, Loop parameters |
| loop_filter_ac | zero_hz | recorded |  |
| loop_filter_ac | pole2_hz | recorded |  |
| loop_filter_ac | r1_ohms | recorded |  |
| divider_count | n_measured | within 0.05 for N = 8 to 12 at 700 and 800 MHz | the architecture, Blocks (a lost or added clock moves a period by a whole cycle) |
| divider_count | divider_measure_failures | 0 | the architecture, Blocks (a lost or added clock moves a period by a whole cycle) |
| divider_count | clk_to_fb_ps_12 | recorded |  |
| divider_need | fb_cycles | within 0.05 of 12, 8, 12 | the architecture, Blocks (count right up to the highest frequency of the chosen band) |
| divider_need | divider_need_failures | 0 | the architecture, Blocks (count right up to the highest frequency of the chosen band) |
| divider_need | divider_need_mhz | recorded |  |
| divider_need | band_n12 | recorded |  |
| lock_window | window_late/early_ps | 500 to 1500 ps each side | the architecture, Blocks (about 1 ns) |
| lock_window | failures | 0, both right | the architecture, Blocks (about 1 ns) |
| lock_window | delay_ps | recorded |  |

## Runs

| Record | Commit | CPU s | Command |
|---|---|---|---|
| ring_phase.typical.txt | c5a2a64 | 42 | `signoff sim runs/crossings.toml ring_phase --corner typical -j 1` |
| ring_phase.slow-cold.txt | c5a2a64 | 44 | `signoff sim runs/crossings.toml ring_phase --corner slow --at temp=-40 -j 1` |
| ring_phase.fast-hot-low.txt | c5a2a64 | 40 | `signoff sim runs/crossings.toml ring_phase --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| ring_phase.slow-bcs.txt | c5a2a64 | 40 | `signoff sim runs/crossings.toml ring_phase --corner slow_bcs -j 1` |
| ring_phase.fast-wcs.txt | c5a2a64 | 48 | `signoff sim runs/crossings.toml ring_phase --corner fast_wcs -j 1` |
| buffer_duty.typical.txt | c5a2a64 | 21 | `signoff sim runs/crossings.toml buffer_duty --corner typical -j 1` |
| buffer_duty.slow-cold.txt | c5a2a64 | 23 | `signoff sim runs/crossings.toml buffer_duty --corner slow --at temp=-40 -j 1` |
| buffer_duty.fast-hot-low.txt | c5a2a64 | 18 | `signoff sim runs/crossings.toml buffer_duty --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| buffer_duty.slow-bcs.txt | c5a2a64 | 20 | `signoff sim runs/crossings.toml buffer_duty --corner slow_bcs -j 1` |
| buffer_duty.fast-wcs.txt | c5a2a64 | 21 | `signoff sim runs/crossings.toml buffer_duty --corner fast_wcs -j 1` |
| regulator_static.typical.txt | a8e4e6a | 27 | `signoff sim runs/crossings.toml regulator_static --corner typical -j 1` |
| regulator_static.slow-cold.txt | a8e4e6a | 27 | `signoff sim runs/crossings.toml regulator_static --corner slow --at temp=-40 -j 1` |
| regulator_static.fast-hot-low.txt | a8e4e6a | 28 | `signoff sim runs/crossings.toml regulator_static --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| regulator_static.slow-bcs.txt | a8e4e6a | 27 | `signoff sim runs/crossings.toml regulator_static --corner slow_bcs -j 1` |
| regulator_static.fast-wcs.txt | a8e4e6a | 35 | `signoff sim runs/crossings.toml regulator_static --corner fast_wcs -j 1` |
| pfd_transfer.typical.txt | c5a2a64 | 81 | `signoff sim runs/crossings.toml pfd_transfer --corner typical -j 1` |
| pfd_transfer.slow-cold.txt | c5a2a64 | 76 | `signoff sim runs/crossings.toml pfd_transfer --corner slow --at temp=-40 -j 1` |
| pfd_transfer.fast-hot-low.txt | c5a2a64 | 83 | `signoff sim runs/crossings.toml pfd_transfer --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| pfd_transfer.slow-bcs.txt | c5a2a64 | 79 | `signoff sim runs/crossings.toml pfd_transfer --corner slow_bcs -j 1` |
| pfd_transfer.fast-wcs.txt | c5a2a64 | 61 | `signoff sim runs/crossings.toml pfd_transfer --corner fast_wcs -j 1` |
| charge_pump_dc.typical.txt | 972b504 | 43 | `signoff sim runs/crossings.toml charge_pump_dc --corner typical -j 1` |
| charge_pump_dc.slow-cold.txt | 972b504 | 95 | `signoff sim runs/crossings.toml charge_pump_dc --corner slow --at temp=-40 -j 1` |
| charge_pump_dc.fast-hot-low.txt | 972b504 | 45 | `signoff sim runs/crossings.toml charge_pump_dc --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| charge_pump_dc.slow-bcs.txt | 972b504 | 36 | `signoff sim runs/crossings.toml charge_pump_dc --corner slow_bcs -j 1` |
| charge_pump_dc.fast-wcs.txt | 972b504 | 83 | `signoff sim runs/crossings.toml charge_pump_dc --corner fast_wcs -j 1` |
| loop_filter_ac.typical.txt | c5a2a64 | 2 | `signoff sim runs/crossings.toml loop_filter_ac --corner typical -j 1` |
| loop_filter_ac.slow-cold.txt | c5a2a64 | 2 | `signoff sim runs/crossings.toml loop_filter_ac --corner slow --at temp=-40 -j 1` |
| loop_filter_ac.fast-hot-low.txt | c5a2a64 | 2 | `signoff sim runs/crossings.toml loop_filter_ac --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| loop_filter_ac.slow-bcs.txt | c5a2a64 | 2 | `signoff sim runs/crossings.toml loop_filter_ac --corner slow_bcs -j 1` |
| loop_filter_ac.fast-wcs.txt | c5a2a64 | 2 | `signoff sim runs/crossings.toml loop_filter_ac --corner fast_wcs -j 1` |
| divider_count.typical.txt | c5a2a64 | 225 | `signoff sim runs/crossings.toml divider_count --corner typical -j 1` |
| divider_count.slow-cold.txt | c5a2a64 | 241 | `signoff sim runs/crossings.toml divider_count --corner slow --at temp=-40 -j 1` |
| divider_count.fast-hot-low.txt | c5a2a64 | 230 | `signoff sim runs/crossings.toml divider_count --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| divider_count.slow-bcs.txt | c5a2a64 | 220 | `signoff sim runs/crossings.toml divider_count --corner slow_bcs -j 1` |
| divider_count.fast-wcs.txt | c5a2a64 | 265 | `signoff sim runs/crossings.toml divider_count --corner fast_wcs -j 1` |
| divider_need.typical.txt | 3d2ba94 | 822 | `signoff sim runs/crossings.toml divider_need --corner typical -j 1` |
| divider_need.slow-cold.txt | 3d2ba94 | 682 | `signoff sim runs/crossings.toml divider_need --corner slow --at temp=-40 -j 1` |
| divider_need.fast-hot-low.txt | 3d2ba94 | 819 | `signoff sim runs/crossings.toml divider_need --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| divider_need.slow-bcs.txt | 43cd8aa | 522 | `signoff sim runs/crossings.toml divider_need --corner slow_bcs -j 1` |
| divider_need.fast-wcs.txt | 43cd8aa | 880 | `signoff sim runs/crossings.toml divider_need --corner fast_wcs -j 1` |
| lock_window.typical.txt | c5a2a64 | 609 | `signoff sim runs/crossings.toml lock_window --corner typical -j 1` |
| lock_window.slow-cold.txt | c5a2a64 | 598 | `signoff sim runs/crossings.toml lock_window --corner slow --at temp=-40 -j 1` |
| lock_window.fast-hot-low.txt | c5a2a64 | 566 | `signoff sim runs/crossings.toml lock_window --corner fast --at temp=125 --at vdd=1.14 -j 1` |
| lock_window.slow-bcs.txt | c5a2a64 | 507 | `signoff sim runs/crossings.toml lock_window --corner slow_bcs -j 1` |
| lock_window.fast-wcs.txt | c5a2a64 | 696 | `signoff sim runs/crossings.toml lock_window --corner fast_wcs -j 1` |
