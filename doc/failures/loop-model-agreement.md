# Model against the transistors on the loop's phase step

The loop bench judges the model on the loop's response to a 2 ns phase step at N = 12, on the band and pump code
that the logic chose on the model. The transistor run and the model each start in their own lock, so the comparison
sees the loop's dynamics (Kvco near the lock point, Icp, the filter and the PFD) and not the model's absolute
frequency at a preset level. At N = 12 a frequency error of 0.1% alone drifts FB by 20 ps a reference cycle, which
is 10% of the step over ten cycles.

## How the comparison runs

The transistor run closes the whole PLL (extracted ring, every other block on its schematic) for ten reference
cycles. It starts from the regulator state that the oscillator run settled and read at the preset level, with every
filter node at the transistor ring's own lock voltage for the chosen band. That voltage comes from the oscillator
run's settled tuning points (lock_point). The preset switch stays open throughout. The pump is held off for the 50
ns pre-roll while the divider runs, and it is released half an FB period before the first REF edge. REF comes 2 ns
ahead of its FB edge, so FB is 2 ns late.

Because the transistor run needs the lock voltage, it starts once the oscillator run has ended, beside the settling
run. Before closing, its VREG must lie within 1 mV of the settled state and its ring within 0.1% of 600 MHz, or the
bench fails. After closing, every FB period must hold 12 ring cycles, and the first cycle must move the late FB edge
earlier than the free ring would. The free ring's drift is taken from its frequency over the pre-roll window, and
the bench prints it (transistor_free_drift_ps).

The model runs the same band and ICP code on the parameter set that the model bench measured in the same run. Its
VCTRL starts at the model's own lock voltage, read from that band's row as modelbench.lock_point reads it, with the
regulator settled and the same 2 ns step. model_error_pct is the largest difference of the two phase errors over
reference edges 0 to 10 (the step and the error after each of the ten cycles), as a percentage of the step.

Two figures are printed beside it, and no row judges them.

| Figure | Meaning |
|---|---|
| model_preset_error_pct | The model's band row at the preset level, interpolated as model/ring.sv does, against the settled transistor ring there (f_preset_mhz of the oscillator run). Positive when the model runs fast. Target about 0.2%, because cold start and relock start from the preset level. |
| preset_start_model_error_pct | The earlier comparison. The model started at the preset level against the first cycles of the settling run, which starts there too. The transistor run no longer starts at the preset level. |

The settling run is unchanged. It still starts from the preset level with the 2 ns error and gives lock_us.

## Figures

The runs were made with `signoff sim signoff/pll.toml loop --corner CORNER -j 1 --out build/sim-loop-CORNER` on
commit dd176ee, extracted ring, every other block schematic, the model on that run's own parameter set. The
typical run was made again on 6f2fd4b, which changed only the order in which the bench reports, and gave every
figure again.

| Figure | typical | slow | fast |
|---|---|---|---|
| Band, ICP code | 20, 5 | 24, 5 | 16, 5 |
| Lock voltage, transistor ring | 0.5598 V | 0.5290 V | 0.6121 V |
| Lock voltage, model | 0.5665 V | 0.5445 V | 0.6182 V |
| Kvco of the lock segment, transistor (kvco_mhz_per_v) | -299.1 MHz/V | -324.2 MHz/V | -233.7 MHz/V |
| Kvco of the lock segment, model | -331.1 MHz/V | -286.6 MHz/V | -295.1 MHz/V |
| Icp, transistor pump at the lock voltage | 37.82 µA | 33.41 µA | 43.19 µA |
| Icp, model | 37.87 µA | 33.44 µA | 43.22 µA |
| Crossover, transistor curve and model | 1.92 and 2.10 MHz | 2.03 and 1.80 MHz | 1.59 and 1.95 MHz |
| Transistor ring before closing | +0.010% | +0.004% | +0.025% |
| Free drift before closing | -2.04 ps a cycle | -0.74 ps a cycle | -4.90 ps a cycle |
| Transistor counts | 10 periods of 12 | 10 periods of 12 | 10 periods of 12 |
| First correction against the free ring | -371.6 ps | -363.6 ps | -294.0 ps |
| model_error_pct | 11.74% at edge 5 | 2.35% at edge 4 | 19.06% at edge 6 |
| model_preset_error_pct | +0.18% | +1.02% | +0.13% |
| preset_start_model_error_pct | 30.28% at edge 8 | 43.68% at edge 8 | 32.06% at edge 7 |
| lock_us (settling run) | 0.88 µs | 1.20 µs | 0.90 µs |
| power_mw (in lock) | 3.84 mW | 3.42 mW | 4.57 mW |

The fast run was stopped by the bench's 29 minute time-out while its transistor run was at 255 of 288 ns, on a
machine that other simulations loaded heavily. Its transistor deck (closed.sp, written by that run) was then run by
hand in ngspice with the run's own header, cell netlist and start-up file, and its record was read with the loop
bench's own functions (phase_record, pre_roll_checks, first_correction, lock_comparison, preset_comparison). The
model ran on the parameter set that the same run's model bench measured, and lock_us at fast was read from that
run's settling errors in the same way.

The phase errors at each reference edge, in picoseconds, were as follows at typical.

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor, in lock | 1935 | 1562 | 1191 | 882 | 646 | 461 | 290 | 171 | 60 | -26 | -88 |
| Model, in lock | 1998 | 1512 | 1067 | 712 | 437 | 227 | 67 | -54 | -142 | -206 | -250 |
| Settling run, preset level | 2076 | 2173 | 2135 | 2060 | 1984 | 1898 | 1805 | 1708 | 1617 | 1520 | 1421 |
| Model, preset level | 1999 | 1896 | 1744 | 1596 | 1459 | 1332 | 1216 | 1109 | 1012 | 923 | 841 |

At slow they were as follows.

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor, in lock | 1962 | 1598 | 1233 | 902 | 652 | 430 | 264 | 119 | 14 | -66 | -123 |
| Model, in lock | 1999 | 1597 | 1202 | 872 | 604 | 390 | 220 | 86 | -20 | -102 | -164 |
| Settling run, preset level | 2137 | 2309 | 2273 | 2187 | 2101 | 2020 | 1938 | 1856 | 1770 | 1683 | 1601 |
| Model, preset level | 1999 | 1857 | 1671 | 1498 | 1346 | 1211 | 1093 | 989 | 896 | 814 | 741 |

At fast (transistor run by hand, see above) they were as follows.

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor, in lock | 1927 | 1628 | 1343 | 1081 | 856 | 655 | 479 | 328 | 189 | 69 | -28 |
| Model, in lock | 1998 | 1536 | 1120 | 777 | 498 | 275 | 98 | -40 | -147 | -227 | -285 |
| Settling run, preset level | 2039 | 1927 | 1764 | 1595 | 1443 | 1291 | 1153 | 1025 | 896 | 792 | 689 |
| Model, preset level | 1998 | 1670 | 1358 | 1090 | 863 | 673 | 515 | 384 | 276 | 188 | 117 |

## Why the model still corrects faster

Started in lock, the model keeps the right shape but corrects faster than the transistors at typical and fast. The
cause shows in VCTRL. The table gives VCTRL against its own lock voltage and the ring frequency, both averaged over
each reference cycle after closing. The transistor values come from each run's record (closed.txt), the model values
from the same step response run again with VCTRL and the ring frequency traced every 0.1 ns.

| Cycle after closing | 0 | 1 | 2 | 4 | 6 | 9 |
|---|---|---|---|---|---|---|
| Transistor VCTRL, typical | -36.2 mV | -34.7 mV | -29.3 mV | -19.8 mV | -14.2 mV | -7.7 mV |
| Model VCTRL, typical | -44.1 mV | -41.4 mV | -33.1 mV | -19.6 mV | -11.0 mV | -3.8 mV |
| Transistor ring, typical | 612.53 MHz | 611.94 MHz | 609.65 MHz | 606.06 MHz | 603.94 MHz | 601.67 MHz |
| Model ring, typical | 614.28 MHz | 613.45 MHz | 610.73 MHz | 606.37 MHz | 603.62 MHz | 601.33 MHz |
| Transistor VCTRL, slow | -35.3 mV | -37.2 mV | -32.4 mV | -20.6 mV | -13.1 mV | -6.2 mV |
| Model VCTRL, slow | -41.5 mV | -42.4 mV | -35.4 mV | -22.9 mV | -14.3 mV | -6.5 mV |
| Transistor VCTRL, fast | -37.0 mV | -35.2 mV | -32.2 mV | -25.8 mV | -20.0 mV | -13.6 mV |
| Model VCTRL, fast | -47.2 mV | -43.3 mV | -35.9 mV | -23.3 mV | -14.3 mV | -5.6 mV |

In the first cycle the model's VCTRL moves 22% further than the transistors' at typical, 18% further at slow and 28%
further at fast, for the same 2 ns error. The ring's frequency moves by 0.346 MHz/mV on transistors and 0.324 MHz/mV
on the model at typical, by 0.323 and 0.282 MHz/mV at slow, and by 0.262 and 0.289 MHz/mV at fast. Over the VCTRL
range that the step sweeps (about 0.52 to 0.56 V at typical) the model's gain is therefore within 6% of the
transistor ring's at typical, 13% low at slow and 10% high at fast. At slow the two differences cancel, which is why
slow agrees within 2.4%, while they add at fast, which comes within a point of the 20% limit. Note that the kvco
figures of the table above are slopes of the segment that holds the lock point. On transistors that segment lies
above the lock voltage, while the step drives VCTRL below it, where the curve is steeper.

The larger VCTRL move of the model does not come from the pump's static current, which the model matches within 0.2%
at the lock voltage. During a 2 ns pulse the pump node should fall by about 0.18 V (Icp times 2 ns on the 0.41 pF of
C2, an estimate), and a hand run of the typical run's pump deck with its output held lower gave a sink current only
1.1% lower at 0.48 V, 2.5% lower at 0.40 V and 3.4% lower at 0.35 V. Summing Icp times each phase error over edges 0
to 8 on the filter's 25.7 pF predicts the model's VCTRL in cycle 9 within 0.1 mV, but leaves the transistors' VCTRL
about a fifth short of it. The difference therefore lies mostly in the charge that the PFD and pump deliver for a
short phase error (pulse width, switching and the current source's recovery), which the model takes as Icp times the
error.

Neither a settled, denser band table nor another shape of the model's regulator removes this part. The regulator
takes no part in the comparison, because its VREG stays at the band's settled level, and the transistor run's VREG
moved by 0.1 mV over the ten cycles at typical. The band table does matter at slow. Its three levels lie 0.1425 V
apart there, and their chord (-287 MHz/V on the model, -292 MHz/V on the settled curve over the same span) misses
the steeper curve between 0.48 and 0.57 V (-305 and -324 MHz/V). The row also reads band 24 1.0% fast at 0.57 V,
which moves the model's lock voltage 15 mV higher. At typical the row reads band 20 0.85% fast at 0.45 V and 0.15%
fast at 0.60 V, which steepens its chord to -331 MHz/V against -301 MHz/V on the settled curve, and that happens to
match the steeper curve below the lock point. A settled and denser table near the lock point will bring the slow
corner's gain up by about 13% and the fast corner's down by about 10%, so you should expect the slow figure to rise
towards the typical one and the fast figure to fall, unless the model also carries the pump's charge per pulse.

## Earlier comparison from the preset level

Until commit dd176ee both the ten transistor cycles and the model started from the preset level with the 2 ns error.
model_error_pct was then 30.9% at typical, 41.2% at slow and 32.4% at fast in the CI runs of df33c8e and c59238a
(loop bench, extracted ring), while the settling run agreed with the transistor cycles within 1.4%. The model's band
table runs 0.42% (typical) to 0.61% (slow) off the settled transistor ring at the preset level in those runs, which
alone drifts FB by about 80 to 120 ps a reference cycle. Three earlier attempts at the table (five levels, the
settled tuning curve in place of the chosen band, every settled tuning point as a level) brought the preset-start
figure down to 10.7% at typical and 17.3% at slow, but only with parameter sets edited by hand, and the bench never
uses such a set. preset_start_model_error_pct keeps that comparison against the settling run and still gives 30.3%
at typical and 43.7% at slow, because the model's frequency at the preset level is 0.18% and 1.02% off the settled
ring. The preset switch's 44 mV VCTRL kick on opening, which the model does not carry, no longer enters
model_error_pct, because the preset stays open in lock.

## The pump's charge for a short phase error

The model bench now measures how much charge the schematic PFD and pump deliver for a short phase error. The deck
(benches/decks/pump_charge.sp, filled by strobe.characterise.pump_charge_deck) drives the PFD from REF and FB through
the bench's 200 Ω sources with 50 ps edges, and the PFD drives the pump at code 5. VOUT is held at VDD/2 by a bench
source, as in the pump's DC decks. Each phase error (FB 2 ns and 0.5 ns early, then 0.5 ns and 2 ns late) is held
for two reference cycles, and the net charge into VOUT is integrated over the second one. The transient uses a
fixed 10 ps step. A 5 ps run at typical moved the gains by less than 0.03%, a 50 ps run missed the charges by up to
10%, and a 20 ps run stopped with a time step too small.

The fit takes the charge of each direction as a gain times the pump's DC current at VDD/2 times the error
(strobe.characterise.fit_pump_gain, least squares through zero). The model's pump multiplies its sink current by
pump_gain_up and its source current by pump_gain_dn. A fixed pulse loss (charge = Icp (error - t_loss)) was tried
first. On a ladder of 0.5, 1 and 2 ns in both directions at typical (pump of the loop bench runs) it missed the
0.5 ns late point by 5.8%, because the charge lost grows with the pulse width rather than staying fixed, while the
gain fitted every point of the same ladder within 0.8%.

The figures below come from hand runs of strobe.characterise.pump_charge on commit 1886f2b, with each corner's
header and cell netlist from the loop bench runs listed under Figures and the charge pump of circuits/charge_pump.sp
at 1886f2b in place of theirs (schematic PFD and pump). The bench reports them as pump_charge_early_2000ps_fc and
so on, pump_gain_up, pump_gain_dn and pump_charge_fit_error_pct.

| Figure | typical | slow | fast |
|---|---|---|---|
| Icp sink and source, code 5 at VDD/2 | 37.97 and 37.77 µA | 33.64 and 33.24 µA | 43.09 and 43.34 µA |
| Charge, FB 2 ns early | +73.97 fC | +65.04 fC | +84.69 fC |
| Charge, FB 0.5 ns early | +18.35 fC | +16.16 fC | +20.73 fC |
| Charge, FB 0.5 ns late | -18.37 fC | -16.38 fC | -20.89 fC |
| Charge, FB 2 ns late | -73.00 fC | -64.57 fC | -83.20 fC |
| pump_gain_up | 0.9617 | 0.9605 | 0.9656 |
| pump_gain_dn | 0.9788 | 0.9780 | 0.9757 |
| pump_charge_fit_error_pct | 0.74% | 1.38% | 2.02% |
| CPU of the charge deck | 92 s | 84 s | 83 s |

A run with the pump of the loop bench runs themselves (before the preset switch was resized) gave gains within 0.3%
of these at every corner.

## What the gains do to model_error_pct

The model's step response was run again from its own lock voltage (modelbench.lock_point) with the 2 ns step, on
each loop bench run's own parameter set, first with both gains at 1 and then with the gains above. The keys that
the model gained after those runs (the regulator's shape and the preset kick) were taken from the typical set of
the tests, because the step response starts with the regulator settled and the preset open. The transistor errors
are the in-lock records of the same runs (transistor_errors.txt), and at fast the table above, read to 1 ps. This
is a check of the model alone, made outside the bench. The loop bench was not run with the gains.

| model_error_pct | typical | slow | fast |
|---|---|---|---|
| Gains at 1 | 11.74% | 2.35% | 19.03% |
| Measured gains | 9.59% | 1.81% | 17.41% |

With gains at 1 the check gives the bench's own figures at typical and slow, and 19.03% against 19.06% at fast,
where the transistor errors are rounded. The gains take 2 to 4% off the model's first VCTRL move, against the 18 to
28% by which it exceeds the transistors'. The PFD and pump with their output held at VDD/2 therefore account for
only a small part of the difference, and the rest must come from elsewhere in the loop (the pump output's swing
during the pulse on the real filter, or the filter and ring load as the transistor run sees them). Note that the
main branch's new band table changes the model's Kvco, so the merged figures will differ from these.

## On the merged tree

The settled band table, the model's new regulator, the pump's charge gain and the reordered preset switch were
merged after the figures above. These runs followed, all on the extracted ring with every other block schematic.

| Corner | Run | model_error_pct | model_preset_error_pct | preset_start_model_error_pct |
|---|---|---|---|---|
| slow | loop bench in the CI run of c2fe40a (band 25, pump code 5) | 1.89% | 0.13% | 6.62% |
| fast | `signoff sim signoff/pll.toml loop --corner fast` on 0c7d53b (band 16, pump code 6), gains at 1 | 11.16% | 0.01% | not reached |
| fast | the same transistor record, the model with the gains measured at fast (0.9656 and 0.9757) | 9.47% | | |
| typical | the in-lock transistor record of dd176ee, the model on the settled table of a model bench run at typical (band 20, pump code 5), gains at 1 | 8.29% | | |
| typical | the same, with the gains measured at typical | 6.42% | | |

The fast bench run stopped at the comparison, because the pump gains were merged while it ran and the model read a
parameter file written before them. Its model_error_pct was computed from the run's own transistor record and
parameter set with the bench's functions, with both gains at 1, as the bench would have done. The typical rows
combine a transistor record with a model parameter set from another run, a check of the model only. The transistor
record does not depend on the table, and the preset stays open in lock, so the switch's change does not enter it.
The CI run of c2fe40a stopped its typical model bench on the preset deck's time step
(doc/failures/modelbench-preset-release-time-step.md), so typical has no bench figure on the merged tree from that
run. The settled table took the model's frequency at the preset level from 1.02% to 0.13% off the settled ring at
slow, inside the 0.2% target, and the preset-level comparison from 43.7% to 6.6%.
