# Whole transistor loop too slow for CI

The first loop bench closed the whole transistor loop at N = 12 for 4.5 us after closing. A 30 ns transient of the
whole PLL with its phase loads took 55 s of CPU at the typical corner, with KLU: about 30 minutes for each simulated
microsecond, ten times the figure in the plan. The rusage report put 93% of the time in device loading, so the cost
follows the number of PSP instances (about 1,000) and the number of time points (about 35 a ns, set by the eight
buffer edges in each cycle). Neither a larger maximum step nor looser tolerances helped without moving the frequency
by 1%.

The loop bench now uses the two runs that the specification allows for a loop over 30 minutes a corner: a settling
run with the oscillator and divider replaced by models fitted at the same corner, and ten reference cycles with every
block on transistors. The whole transistor run stays available as `make loop-whole`.

## Shorter runs around the transistor cycles

The loop bench's oscillator run now starts the regulator from the model bench's settling run when that run held
the chosen band (band 19 at typical, 26 at slow and 12 at fast in the CI run of 870722b), and runs its own 600 ns
start run only otherwise or when the drift check fails on the reused state. The oscillator then settles for 300 ns
instead of 400 ns, and the settling run lasts 3 µs after closing instead of 4.5 µs. These are wall minutes from the
file times of the typical runs (`signoff sim -j 1 signoff/pll.toml loop --corner typical`, schematic, shared machine).

| Run | Before | After |
|---|---|---|
| Model bench part | 11.6 | 9.1 |
| Start run, 600 ns | 3.7 | not run |
| Oscillator run | 5.8 | 3.9 |
| Settling run | 5.0 | 3.1 |
| Ten transistor cycles | 8.5 | 8.5 |
| Whole bench, CPU minutes | 34.6 | 24.6 |

The ten transistor cycles are now the largest part. Their pre-roll could not be cut: the ring ran 0.094% from its
settled tuning point over the 40 ns window ending at 60 ns, against the check's 0.1%, and 0.023% over the window
ending at 100 ns.

## Shorter pre-roll and regulator settle

Since the transistor run starts from the regulator state extrapolated from the model bench's settling run, its ring
settles much sooner than in the runs above. In the transistor records of the whole sign-off run of 52324dd it ran
1.0 to 1.4% fast over its first 10 ns and then stayed within 0.085% of the oscillator's settled tuning point, so the
pre-roll checks' 40 ns window fits in a pre-roll of 50 ns. Over 10 to 50 ns those records gave errors within
0.025 mV and 0.011% of those over 60 to 100 ns, and the pre-roll is now 50 ns. The oscillator records of the same
run were cut at shorter settles in the same way. At 280 ns the drift check still read at most 0.058 mV and 0.025%,
against 0.1 mV and 0.05%, while at 240 ns the typical ring's frequency drift (0.054%) already failed. The
oscillator now settles for 280 ns.

You can compare the loop bench of 36e2352 with that run in the tables below. It was run by hand at each corner from a
copy of the run's output folder, so the model bench's runs and the preset run were shared and the oscillator,
settling and transistor runs were simulated, with the extracted ring and every other block on its schematic. Time
points follow a run's cost closely. CPU seconds are shown as well, but the run of 52324dd shared the machine with
the whole sign-off, so its seconds are 12 to 28% higher per point. A full `signoff sim signoff/pll.toml loop
--corner typical -j 2` on 5d0b882 gave the same figures as the hand run at typical. Its loop part took 7.8 minutes
from the preset run to the end, with the transistor run and the oscillator chain finishing within 26 s of each other,
and the whole bench took 22.6 minutes because it made the band table and the model bench's runs itself.

| Run | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| Transistor run, time points | 8383 | 7171 | 7181 | 6072 | 11161 | 9326 |
| Transistor run, CPU s | 663 | 443 | 473 | 315 | 850 | 572 |
| Oscillator run, time points | 13090 | 12602 | 11159 | 10753 | 17190 | 16620 |
| Oscillator run, CPU s | 335 | 262 | 253 | 179 | 464 | 318 |
| Settling run, time points | 42760 | 42288 | 41427 | 40909 | 43101 | 42543 |
| Settling run, CPU s | 236 | 207 | 209 | 190 | 217 | 200 |
| Bench wall time, min | 17.1 | 8.0 | 11.6 | 6.6 | 16.9 | 9.7 |

The bench's wall times are not comparable, because the run of 52324dd also waited for the model bench's runs. Scaled
by time points to the machine of that run, the longer branch (the transistor run, or the oscillator, pump, filter
and settling runs) comes down from 663 to about 567 s at typical, from 473 to about 454 s at slow and from 850 to
about 710 s at fast. At typical the two branches now lie within 2% of each other, and at slow the oscillator chain
is the longer one.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| transistor_preroll_vreg_error_mv | -0.061 | -0.072 | -0.118 | -0.132 | -0.032 | -0.046 |
| transistor_preroll_frequency_error_pct | 0.054 | 0.059 | -0.021 | -0.028 | 0.009 | 0.007 |
| oscillator_vreg_drift_mv | 0.027 | 0.032 | 0.055 | 0.058 | 0.015 | 0.017 |
| oscillator_frequency_drift_pct | -0.016 | -0.025 | 0.016 | 0.018 | -0.004 | 0.001 |
| f_preset_mhz | 587.442 | 587.448 | 586.063 | 586.040 | 595.323 | 595.335 |
| c_vctrl_ff | 114.9 | 116.1 | 110.7 | 109.2 | 133.6 | 121.4 |
| transistor_initial_error_ps | 2073.2 | 2076.3 | 2119.1 | 2104.8 | 2037.6 | 2031.7 |
| transistor_first_correction_ps | -291.0 | -308.0 | -271.9 | -254.6 | -267.6 | -265.0 |
| transistor_last_error_ps | 1459.3 | 1455.5 | 1582.0 | 1579.4 | 685.5 | 698.4 |
| transistor_vctrl_move_mv | -93.0 | -92.7 | -99.8 | -99.7 | -48.6 | -49.4 |
| power_mw | 3.8365 | 3.8364 | 3.4203 | 3.4201 | 4.5654 | 4.5659 |
| model_error_pct | 35.19 | 34.91 | 41.16 | 41.48 | 26.51 | 27.56 |
| ten_cycle_difference_pct | 2.93 | 2.75 | 1.27 | 1.48 | 0.90 | 1.12 |
| lock_us | 0.860 | 0.880 | 1.220 | 1.180 | 0.880 | 0.900 |

The first correction moved by up to 17 ps, because the ring's frequency wanders by a few hundredths of a percent
over a reference cycle, which is 4 to 12 ps. The lock time moved by one or two reference cycles of 20 ns, which is
its resolution. The fast corner's VCTRL capacitance moved by 9%. That is the scatter of its reading, because the two
records give 120 to 137 fF when the 30 ns windows on each side of the step are shortened to 15 to 28 ns.

## Capacitance step first and a shorter settling run

The oscillator run now steps VCTRL 50 mV up straight after the regulator settle and holds it for 30 ns, so that one
visit gives the VCTRL capacitance and the tuning point above the preset level. The separate step after the sweep, and
the 30 ns at the preset level that it needed, are gone, so the run lasts 451 ns instead of 501 ns. The settling run
lasts 2.5 µs after the pre-roll instead of 3 µs, and one that has not settled by then is made again for 6 µs, which
holds the 1 µs window after a lock at the 5 µs limit. Cut at 2.5 µs, the settling records of the CI run of 3745b3c
gave the same lock at every corner, with 12.7 ps of spread over the last microsecond at slow against the 50 ps
tolerance. In the runs below the spread was at most 10.1 ps and the final error at most 42.5 ps against 100 ps, and
the last microsecond began 0.28 µs after the slow lock.

You can compare the loop bench of f0a23c3 with the CI run of 3745b3c in the tables below. It was run by hand at each
corner from a copy of that run's output folder, so the model bench's runs, the preset run and the transistor run were
shared, and the oscillator and settling runs were simulated, with the extracted ring and every other block on its
schematic. The transistor run's deck did not change, so the transistor figures, power_mw, model_error_pct and
start_vreg_move_mv are those of the CI run, and so are the model bench's bw_mhz and pm_deg.

| Run | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| Oscillator run, time points | 12602 | 11325 | 10753 | 9659 | 16620 | 14857 |
| Settling run, time points | 42288 | 35437 | 40909 | 34304 | 42543 | 35611 |

Time points fell by 10 to 11% in the oscillator run and by 16% in the settling run at every corner. CPU seconds follow them
only loosely on a shared machine. The typical decks of both versions were run side by side while other simulations
shared the machine. The oscillator run took 293 and 286 s before and 280 and 244 s after in two such pairs, and the
settling run took 251 s before and 198 s after.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| c_vctrl_ff | 116.1 | 111.2 | 109.2 | 112.5 | 121.4 | 131.6 |
| vlock_v | 0.5600 | 0.5598 | 0.5289 | 0.5290 | 0.6121 | 0.6121 |
| kvco_mhz_per_v | -300.5 | -299.1 | -323.3 | -324.2 | -234.0 | -233.7 |
| crossover_mhz | 1.927 | 1.919 | 2.026 | 2.031 | 1.591 | 1.588 |
| margin_deg | 63.43 | 63.50 | 65.25 | 65.19 | 59.20 | 59.07 |
| settling_final_error_ps | 42.00 | 41.89 | 40.85 | 42.54 | 32.33 | 32.65 |
| ten_cycle_difference_pct | 2.75 | 2.11 | 1.48 | 1.51 | 1.12 | 1.03 |
| lock_us | 0.880 | 0.880 | 1.180 | 1.200 | 0.900 | 0.900 |

The capacitance moved by -4.2, +3.0 and +8.4%. That is the scatter of its reading, because windows of 15 to 30 ns on
each side of the step give 103 to 121 fF before and 110 to 127 fF after at typical, and 121 to 137 fF before and 119
to 139 fF after at fast. The gain moved by at most 0.5% and the lock voltage by at most 0.2 mV. The settling run's
first ten cycles depend on the capacitance and the gain, and the typical ten-cycle difference moved by 0.6 points. The slow lock moved
by one reference cycle, its resolution, and the slow final error by 1.7 ps, most of it from the shorter window.

Shorter visits (read over 4 to 12 ns of a 12 ns hold, 16 ns apart) cut another 6% of the oscillator run's time
points, but they moved the typical gain by 1.6% and the lock voltage by 0.7 mV, so they were not kept. A shorter
regulator settle, a larger time step in the settling run (see Settling run stopped on its time step at the fast corner) and any change to the
transistor run were not tried.

## Transistor run after the oscillator run

Since commit dd176ee the ten transistor cycles start in lock at the transistor ring's own lock voltage, which the
oscillator run gives, so the transistor run can only start once that run has ended. It now goes beside the pump,
filter and settling runs instead of beside the whole oscillator chain, and the oscillator run's time adds to the
bench's wall time. Its time points did not change (7172 in lock at typical against 7171 from the preset level).
The figures below come from `signoff sim signoff/pll.toml loop --corner CORNER -j 1` on dd176ee, where the bench
made the band table and the model bench's runs itself, on a machine that other simulations shared. Times are wall
minutes from the file times.

| Part | typical | slow | fast |
|---|---|---|---|
| Model bench part | 7.4 | 7.1 | 9.5 |
| Oscillator run | 3.9 | 3.4 | 6.6 |
| Settling run | 3.1 | 3.1 | 3.9 |
| Transistor run | 8.1 | 6.8 | over 12.5, cut by the time-out |
| Whole bench, wall | 19.4 | 17.3 | over 29, cut by the time-out |
| Whole bench, CPU minutes | 32.8 | 29.7 | not reported |
| Of which the model bench part | 17.7 | 16.8 | 22.5 |

Against the runs of 5d0b882 the loop part from the preset run to the end takes about 4 minutes longer at typical
(12.0 against 7.8 minutes), which is the oscillator run. In a sign-off run the bench shares the model bench's runs,
so its wall time should rise from 11.4 to 14.1 minutes to about 15 to 20. The fast corner's run above was stopped by
the bench's 29 minute time-out while its transistor run was at 255 of 288 ns, with the machine heavily loaded. Run
again by hand from the deck that run wrote, the transistor run took 13.6 minutes of wall time for 9515 time points
in lock, against 9326 from the preset level in the runs of 36e2352.
The typical bench run again on 6f2fd4b, with more simulations sharing the machine, took 24.4 minutes of wall time
and 40.5 CPU minutes, 20.9 of them in the model bench part, with the same figures.
