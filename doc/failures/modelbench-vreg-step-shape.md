# VREG after a band step is not first-order

The model used to move VREG towards a new band's level with one time constant, vreg_tau_s, taken as the step size
over the steepest rate of a 16 to 8 step of the regulator and ring. The typical model bench run gave 931 ns. It
raised VREG at enable with the same time constant, while the bandgap-fed string rises through its 2.8 µs filter, so
the model's VREG reached its level sooner after enable than the transistors'. The failure was first read as a
slew-limited step after about 50 ns of delay.

## What was measured

Hand runs of the regulator and bandgap with the load of benches/regulator_settle.sp (schematic, typical corner,
circuits of commit 25caaa9) stepped the code by 1 to 31 codes. The steepest rate grows with the step, so the
regulator is not slew-limited over this range:

| Step | Size | Steepest rate | Rate over size | 10% / 50% / 90% after the step |
|---|---|---|---|---|
| 16 to 15 | -15.2 mV | 0.026 V/µs | 1.71 /µs | 113 / 361 / 851 ns |
| 0 to 4 | 44.1 mV | 0.080 V/µs | 1.80 /µs | 159 / 393 / 821 ns |
| 16 to 8 | -113 mV | 0.190 V/µs | 1.68 /µs | |
| 15 to 31 | 284 mV | 0.456 V/µs | 1.60 /µs | 159 / 421 / 1033 ns |
| 31 to 0 | -477 mV | 0.678 V/µs | 1.42 /µs | 172 / 464 / 940 ns |

Both shapes were fitted to the 16 to 8 step alone and then laid on the others. A delay, a slew and a time constant
(60 ns, 0.175 V/µs, 310 ns) fit that step within 2% but miss the 15 to 31 and 31 to 0 steps by 38% and 58% of the
step. A delay and two real poles (20 ns, 300 ns, 140 ns) fit it within 1% and miss those steps by 6% and 12%. The
steps look slew-limited because the tap filter (0.2 to 0.4 µs) and the regulator's loop put two poles close
together, which gives a nearly straight middle part. Doubling or halving the load moved the 16 to 8 step by under
1.5% of the step.

Two slower effects were found in the same runs:

- After enable from a discharged string, VREG stays near zero for about 0.5 µs and then follows the string's
  first-order rise of about 2.9 µs.
- VREG then stays about 0.9% under its DC level and creeps up with a time constant of about 250 µs. A 600 µs hand run
  at code 16 read 0.70723 V at 20 µs, 0.70970 V at 100 µs and 0.71347 V at 600 µs against 0.71407 V from the
  operating point. Over that run feedback_half stays on the filtered tap (0.35745 V from 30 µs on) while VREG/2 moves
  from 0.35362 to 0.35674 V, so the feedback divider's ratio is what settles. That points at the high-value divider
  (two rhigh legs with three cap_cmim units across each), whose capacitive ratio differs from its resistive one, so
  its charge settles with the legs' R·C. Each band step leaves the same share of the step to creep. During
  calibration VREG is therefore about 0.8% low, a little under half a code step.

## What was changed

The model bench now measures the regulator's shape at its own corner with three decks under benches/decks. The CPU
column gives the range over the runs made at typical, the higher figures on a busier machine.

| Deck | Contents | CPU at typical |
|---|---|---|
| ring_load.sp | Extracted ring, buffers and phase loads from a bench source at the VREG of codes 16 and 8, VCTRL at VDD/2, the supply current averaged over four whole periods | 18 to 26 s |
| vreg_step.sp | Regulator and bandgap with a power-law load through those two points. The settled VREG of both codes from operating points, then a transient from a discharged string (enable at 20 ns on code 16, code 8 at 20 µs, code 16 at 25 µs, 30 µs in all), then a 600 µs transient of the start alone on 100 ns steps | 51 to 64 s |
| preset.sp | The preset deck as before, then a release from 1/2 of VDD with PRESET falling on the edge where EN rises, 200 ns with time steps of 20 ps or less | 22 to 30 s |

The model's regulator (model/regulator.sv) now follows

VREG = s(t)·((1 - a)·F(t) + a·S(t))

where s(t) = 1 - exp(-(t - t_enable - vreg_start_delay_s)/vreg_start_tau_s) is the string's share after enable,
F(t) is the band level's response to each code step through a delay (vreg_delay_s) and two real poles (vreg_tau_s,
vreg_fast_tau_s), and S(t) is a first-order lag of the band level (vreg_creep_tau_s) that starts from zero at
enable, weighted by the creep share a (vreg_creep_share). strobe.characterise fits the start after taking out the
creep, then fits the delay and both time constants with the same equations (regulator_model) to both steps of the
record. The misfit is printed as vreg_fit_error_pct, and the bench fails above 5% of the smaller step.

The pump's preset release is carried by the filter (model/loop_filter.sv). When the preset opens, the pump node
takes the charge that moves the model's VCTRL by preset_kick_v at preset_kick_s (3 ns) after the release. The deck
reads the transistors' move at the same time and as a mean from 150 to 200 ns after the release.

## Results

The model bench at typical (`signoff sim signoff/pll.toml model --corner typical --at temp=27 -j 1`, commit 4896405,
extracted ring, other blocks schematic) measured these figures. tests/cases/model_typical.params holds the set.

| Figure | Value |
|---|---|
| Ring current at the VREG of code 16, power-law exponent (vreg_load_ma, vreg_load_power) | 0.747 mA, 4.61 |
| vreg_delay_ns, vreg_tau_ns, vreg_fast_tau_ns | 32.2, 298, 125 |
| vreg_fit_error_pct | 1.14 |
| vreg_start_delay_ns, vreg_start_tau_us | 489, 2.92 |
| vreg_creep_pct, vreg_creep_tau_us | 0.915, 253 |
| preset_kick_mv (3 ns after the release), preset_kick_settled_mv | 41.5, 1.26 |

The model's filter takes about 36 fC for 41 mV at 3 ns, which leaves 1.41 mV once R1 has shared it with C1, against
the transistors' 1.26 mV. The transistors' VCTRL falls back faster than the model's over the first 10 ns.

| N | Band | Pump code | bw_mhz | pm_deg | Lock | relock_us |
|---|---|---|---|---|---|---|
| 8 | 14 | 4 | 1.37 | 60.4 | 128.7 µs | 2.19 |
| 9 | 16 | 4 | 1.36 | 60.4 | 128.8 µs | 2.03 |
| 10 | 17 | 5 | 2.23 | 62.1 | 128.7 µs | 2.03 |
| 11 | 19 | 5 | 1.51 | 61.2 | 128.4 µs | 2.09 |
| 12 | 21 | 5 | 1.59 | 61.6 | 118.2 µs | 2.09 |

On the earlier typical set (commit 25caaa9) with only the new regulator and kick keys added, the cold start chose
the same bands as the old model at N = 8, 9, 11 and 12 and band 17 instead of 16 at N = 10. The pump code moved by
one at every N, 5 to 6 at N = 8, 9, 11 and 12 and 6 to 5 at N = 10, most likely because the gain counts now run on
a VREG that is still about 0.8% low. The logic bench (`signoff sim signoff/pll.toml logic --corner typical -j 1`) passed its 20
cases on the new set.

## What is left

The IREF filter's recovery after a band step (about 1% of the step at 1.5 µs, 2.8 µs time constant) is not carried
and shows in the misfit. The creep came from the regulator's feedback divider, whose 10 MΩ
halves drained the input pair's gate charge after enable with a 253 µs time constant. The divider is 250 kΩ a half
since commit b275c53, and the model bench at typical reads a creep share of zero on that commit and 0.0055% on commit 5739a60. The shape was measured at typical only. The release kick was measured on the 44 mV switch
of today's pump, and the model takes whatever the preset deck reads from the redesigned switch.
