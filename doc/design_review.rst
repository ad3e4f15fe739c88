Design review
=============

The plan of the PLL was reviewed before any circuit was designed, in readings that had no part in it and worked only
from the specification and the plan. The review worked concrete cases through the plan and recomputed its budgets.
The table below keeps each fault that it showed, with its fix and the test or run that covers it. A second reading
of the plan added the cases R2-1 to R2-5. The first closed loop was then reviewed as netlists, benches and
waveforms, and that review added the cases 13 to 29, with the changes it made to the plan.

Figures in the failing cases are the review's hand calculations, or figures of the runs that it read.
Figures in the other columns come from schematic runs, from the extracted ring or from the model, named where they
are given. Jitter and phase noise figures are estimates.

"Now" means that the test or run exists in this tree and is part of ``make test``. "Outside CI" names a make
target whose results are recorded in ``doc/runs/``. "Planned" means that the part that carries the test is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The third-pole capacitor was larger than C2 and sat across R1 at crossover, so the second pole fell from
       21 MHz to about 7 MHz and the margin fell to 46° at the top of the gain spread.
     - Serious
     - About 0.55 pF of shunt in all, counting the pump output and the ring's VCTRL input. Third pole at 40 MHz or
       above.
     - Now: ``pm_deg`` of the model bench at every corner and N, on the filter fitted to an AC run with the pump's
       output and the measured VCTRL capacitance, with the half-period delay.
   * - 2
     - The bandwidth was not defined, and the closed-loop -3 dB figure is 1.6 to 1.8 times the crossover.
     - Moderate
     - ``bw_mhz`` is the open-loop crossover. ``bw_3db_mhz`` is printed beside it.
     - Now: ``bw_mhz`` and ``bw_3db_mhz`` of the model bench at every corner and N.
   * - 3
     - The RTN is referred to VREG but VCTRL to ground, so Kvco is no fixed fraction of f across bands.
     - Moderate
     - Kvco is printed for every band, and the calibration sets the pump current from the measured gain.
     - Now: ``kvco<code>_per_f`` of the range bench, the pump code chosen by the logic's gain count in the model
       bench, and the logic bench's weak, strong and reversed gain cases.
   * - 4
     - An NMOS input pair fails at the bottom codes of the regulator and a PMOS pair at the top codes.
     - Moderate
     - The error amplifier compares the divided tap with the divided VREG.
     - Now: ``vreg<code>_error_mv`` of the range bench at every code and corner.
   * - 5
     - The phase-spacing and duty splits added up to the limits exactly.
     - Moderate
     - Ring 3 ps and buffers 2.5 ps. Buffers ±1.2% and ring ±0.3%.
     - Planned: phases bench over mismatch on the extracted ring.
   * - 6
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a 660 MHz top band can fall below 600 MHz.
     - Serious
     - Floorplan wire loads in the ring schematic, top band at 700 MHz or more at the slow corner, 32 bands, ring
       and buffers working from VREG = 0.5 V.
     - Now: ``high_mhz`` of the range bench at the slow corner. Planned: the same bench on the extracted ring.
   * - 7
     - 20 nV/√Hz of VREG noise with noise peaking gives 5 to 6.8 ps against a 4 ps share.
     - Moderate
     - VREG noise at most 12 nV/√Hz from 100 kHz to 25 MHz at the slow corner.
     - Planned: jitter bench, phase noise by source.
   * - 8
     - A 6 µs loop run of about 540 PSP devices takes 15 to 28 minutes a corner.
     - Moderate
     - Measured cost was ten times the estimate (about 30 CPU minutes for each simulated µs of the whole loop), so
       the loop bench uses the two runs that the specification allows: a settling run with the oscillator and
       divider fitted at the corner, and ten reference cycles on transistors. The band search and the gain
       measurement run on the model.
     - Now: ``cpu_minutes`` of the loop bench. The whole transistor loop is ``make loop-whole``.
   * - 9
     - VREG is a fixed fraction of VDD, so a 5% supply change moves the frequency by 7.5% or more and lock is lost.
     - Serious
     - 32 narrow bands, VCTRL within 0.1 V of mid-window after calibration, recalibration after a lost lock. The
       string is now fed from the bandgap, and VREG at code 16 moves at most 0.6% from 1.14 to 1.26 V, against 10%
       before (``regulator_static``, schematic, every corner and the slow-cold crossing).
     - Outside CI: ``regulator_static`` before and after the connection, in ``doc/runs/reference.md``. Planned: model
       case across supply and temperature on the connected reference (``make drift`` was not run again). See R2-1.
   * - 10
     - Each 32-cycle window was judged alone, so a frequency error under 3% never dropped lock.
     - Serious
     - Lock on the running REF minus FB count, dropped on a move of two. A DIVIDE write drops lock.
     - Now: logic bench cases with a frequency step, a sustained offset and a DIVIDE write in lock.
   * - 11
     - A counter in the FB domain hung or ended the search with a dead ring.
     - Serious
     - Gray counter sampled on the falling edge of REF, saturating differences, zero count as a failed trial.
     - Now: logic bench cases for a dead ring, its retry, and FB three times too fast.
   * - 12
     - Standby during the band search held a partial code, and lock never came.
     - Serious
     - Standby only from lock. No lock within 10 µs restarts the calibration.
     - Now: logic bench cases with standby requested in the start wait, in the second and fifth trials and in the
       gain count.
   * - R2-1
     - The string divides VDD, so a loop calibrated at 1.14 V and run at 1.26 V sees VREG 10.5% higher, which the
       VCTRL window cannot correct.
     - Serious
     - Open. The fix is a string top that does not follow VDD, with the fine range sized for the remaining drift.
       The regulator bench measures the VREG change with VDD.
     - Now: ``make drift`` calibrates the model at the fast process, 1.26 V and -40 °C and ramps it to 125 °C and
       1.14 V (doc/runs/drift.txt). Lock held, but VCTRL ended 28 mV under the window. ``make supply-ramp`` ramps
       the typical process between 1.26 V and 1.14 V both ways on the bandgap-fed string (doc/runs/supply-ramp.txt):
       the band moves +0.25% and +0.13%, and lock holds with VCTRL at least 162 mV inside the window.
   * - R2-2
     - Lock asserted on counts alone passes the relock row with a dead pump, because a 0.2% error slips one count
       in 500 cycles.
     - Serious
     - The lock detector also needs a phase window of about 1 ns on UP and DN for all 96 cycles, and drops lock
       when the error stays outside it.
     - Now: the lock window and PHASE_OK, and the logic bench's slow phase drift and FB held 2 ns early and late.
   * - R2-3
     - A 3 µs loop run cannot report a lock time above 3 µs, so a loop that never settles passed.
     - Serious
     - The settling run of the loop bench lasts 4.5 µs after closing and fails unless every phase error of the last
       1 µs lies within 50 ps of that window's mean and the mean lies within 100 ps of zero. That mean is the final
       value. The whole transistor run of ``make loop-whole`` is judged the same way.
     - Now: loop bench, and the settling tests of the measurement code (a ringing error and an offset error both
       fail).
   * - R2-4
     - Duty cycle is checked only at 600 MHz, although 400 MHz at the fast corner has the least buffer overdrive.
     - Moderate
     - The phases bench runs at 400 MHz as well, at every corner with mismatch, and checks that the cores stay 45°
       apart.
     - Planned: phases bench.
   * - R2-5
     - The band search waits for VREG without a stated time, and a slow tap filter leaves VREG 40 mV short.
     - Serious
     - The settling time after the largest code steps (0 to 31 and 31 to 0) is measured on the transistor regulator
       and ring, and the logic's wait is set above the worst value. On the transistor regulator and ring (``make settle``,
       schematic) the worst step took 3.0, 4.0 and 2.2 µs at the typical, slow and fast corners.
     - Outside CI: ``make settle`` (band step bench, regulator and ring, because each step is a 5 µs run). Now: the
       logic waits 8 µs after every band change, because the string filter stretches the slowest step of the search to
       6.47 µs at the slow corner (regulator_settle, doc/failures/regulator-settle-string-filter.md), and the model
       settles VREG after each code step.
   * - 13
     - The settling run started every filter node at the lock voltage read from the same tuning points as its fitted
       oscillator, so it measured only the 2 ns phase step. The preset levels lie about 82 mV (18 MHz) from the lock
       voltage at typical.
     - Serious
     - Both lock runs start from the pump's VDD/2 preset, which the logic uses before it closes the loop, with a
       2 ns phase error.
     - Now: ``lock_us`` of the loop bench at every corner.
   * - 14
     - After the ten transistor cycles the error was 394 ps at typical while the settling run from the same start
       was near 0 ps, because the transistor ring ran 0.2 to 1.5% below its tuning curve while VREG still settled.
     - Serious
     - The cause was the regulator's recovery from the operating point, about 250 ns at typical and 350 ns at slow,
       which the tuning curve and the transistor run sampled at different points. Both runs now start from a
       settled regulator and ring, checked before closing. The two runs then differ by 2.6% of the initial error at
       typical and 3.5% at slow (loop bench, schematic).
     - Now: ``model_error_pct`` of the loop bench at every corner. Outside CI: ``make loop-whole``.
   * - 15
     - The "ten cycles" run held 8 or 9 FB periods, and the sign check had no bound on the size of the correction.
     - Moderate
     - Ten whole reference cycles after closing, each counted. The model comparison bounds the size.
     - Now: ``transistor_cycles`` and ``model_error_pct`` of the loop bench.
   * - 16
     - The filter's AC deck left out the pump's output capacitance, and the band step bench drove the ring without
       its buffers.
     - Moderate
     - The model bench fits the filter to an AC run with the pump enabled and idle on its input and the ring's
       VCTRL capacitance on its output. The band step bench loads the ring with its buffers, the divider input and
       the phase loads.
     - Now: ``pm_deg`` of the model bench. Outside CI: ``make settle``.
   * - 17
     - The band plan assumed frequency rises with the code, and its tests passed with the lowest and highest picks
       swapped.
     - Moderate
     - The band plan fails unless every band's edges rise with the code. Its tests give every pick inputs in both
       orders.
     - Now: unit tests of the band plan.
   * - 18
     - Out-of-CI runs wrote the corner headers by hand, a second copy of the locked corners.
     - Moderate
     - ``make loop-whole``, ``make settle`` and ``make block`` run ``signoff sim`` on ``runs/long.toml``, which
       includes the locked limits and defines no corner of its own.
     - Outside CI: the three make targets.
   * - 19
     - In the slow-cold crossing the first search code, 16, leaves core A in its common-mode latch from rest, so
       the first trial counts zero.
     - Serious
     - The logic enables the regulator at code 31 with the divider off, waits a fixed start time, and searches
       from code 16 on the running ring.
     - Outside CI: ``ring_start`` at the slow-cold crossing gives the start time. Now: logic bench dead-ring cases.
   * - 20
     - VREG follows VDD, so a 10 mV supply step moves every phase by 0.5 to 0.8 ns.
     - Serious for a strobe clock
     - A bandgap-fed string and pump bias, and 24 dB of regulator supply rejection, after the specification's parts
       are built.
     - Outside CI: the bandgap bench (``make block BENCH=bandgap``) for the reference on its own, against supply
       and temperature, with its rejection and start-up, in ``doc/runs/bandgap.md``, and the connected string and
       pump against supply in ``doc/runs/reference.md`` (VREG at most 0.6% over the supply range, Icp at most 0.11%
       for each 1% of VDD). ``make supply-step CORNER=typical`` with the bandgap connected gives 1928 ps of peak
       phase error for a 10 mV step (``doc/runs/supply-step-typical.txt``), open until the regulator rejection of
       case 26.
   * - 21
     - The buffers' input pairs give 10 to 15 mV of threshold mismatch, and one slow sample spread the buffer delays
       by 31.9 ps and the duty over 47.3 to 51.9%.
     - Serious
     - Larger input devices behind a lighter first stage.
     - Planned: phases bench on the extracted ring.
   * - 22
     - The regulator's output noise is 64 nV/√Hz at 100 kHz at the slow corner against a 12 nV/√Hz share.
     - Moderate
     - Budget it by source in the jitter bench, and filter the reference path harder if the row needs it.
     - Planned: jitter bench.
   * - 23
     - The divider miscounts at 1.2 GHz at the slow corner and was checked only to 750 MHz, so an acquisition with
       VCTRL at ground could run the loop away.
     - Serious
     - The divider was measured against the ring on the chosen band at VCTRL = 0 V, the highest frequency it can
       see (939 to 964 MHz). It counts right to 1.1 GHz at the slow corner and to 1.6 GHz or more elsewhere, so no
       change was needed. The 1.2 GHz miscount at the slow corner stays recorded.
     - Outside CI: ``divider_margin`` and ``divider_need`` at every corner.
   * - 24
     - Standby stopped FB while the REF count ran on, so lock dropped as lost and a 50 µs calibration followed.
     - Serious
     - The lock detector is frozen in standby, lock drops without lost lock, and the count restarts at the
       divider's release.
     - Now: ``relock_us`` of the model bench and the logic bench's standby case.
   * - 25
     - A gain count over 128 cycles and a 3-bit pump ladder spread the crossover from about 1.1 to 3.5 MHz, so the
       -3 dB bandwidth could pass 4 MHz at the fast corner.
     - Serious
     - Gain counted over 1024 cycles at 3/8 and 5/8 of VDD, a 4-bit pump ladder of 6.25 µA units, and a target
       crossover near 1.7 MHz. The gain count averages a slope that changes up to 1.8 times across VDD/2, so the
       crossover spreads 1.21 to 2.46 MHz and the -3 dB bandwidth reaches 4.12 MHz at the fast process at 125 °C
       (model bench in CI, listed open).
     - Now: ``bw_mhz``, ``bw_3db_mhz`` and ``pm_deg`` of the model bench at every corner and N.
   * - 26
     - A bandgap-fed string removes only the slow path, because the regulator passes about 8 mV of a 10 mV supply
       step to VREG for about 160 ns.
     - Serious (plan target)
     - At least 24 dB of regulator supply rejection from 0.1 to 20 MHz. Open: three redesigns (compensation to VDD,
       an integrator with MOS decoupling, compensation into the output cascode) reached at most 8.9 to 20.8 dB over
       the corners and broke the settling, ringing or noise, so the regulator of commit 972b504 stays, with 0.07 dB at
       its worst code at typical (``doc/runs/regulator.md``).
     - Outside CI: ``make block BENCH=regulator_rejection`` at every code, in ``doc/runs/regulator.md``, and
       ``make supply-step CORNER=typical``: VREG moves +7.57 mV within 41 ns of a 10 mV step and the outputs 1928 ps.
   * - 27
     - Starting at the top code ran the divider near 2 GHz at the fast corner, outside its range, so the logic read
       a dead ring.
     - Serious
     - The divider stays off at the top code. A zero count sends the logic back to the top code once, then sets
       the failure flag.
     - Now: logic bench dead-ring and retry cases.
   * - 28
     - Sampling UP and DN after the REF edge alone never sees an early FB.
     - Moderate
     - The lock window samples DN the same delay after each FB edge and carries it into the REF domain.
     - Now: logic bench cases with FB 2 ns early and late, and the model bench's lock window ladder at every
       corner. Outside CI: the ``lock_window`` bench.
   * - 29
     - The lowest tap gave 0.494 V at 1.14 V, under the 0.5 V floor of the ring and buffers.
     - Minor
     - The string is fed from the bandgap with code 0 at 0.508 V and 2.18% steps. Code 0 gives 0.505 to 0.516 V at
       the three corners and the slow-cold crossing, and 0.506 to 0.517 V at the other crossings
       (``regulator_static``, schematic, ``doc/runs/reference.md``).
     - Now: ``vreg0_v`` of the range bench at the slow corner.

These cases were worked through in the review and held: the sign chain from PFD through pump to VCTRL with a negative
Kvco, the direction of the band search, the single stable coupler mode with core B at +45°, the standby droop, the
reference spur estimate, the power estimate, the filter area and the refusal of N outside 8 to 12.

Work on the loop added these cases, each listed in ``signoff/pending`` while it stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W-1
     - The range bench's count windows ran past the next VCTRL step below about 300 MHz, so codes 0 to 11 read up
       to 11% off in frequency and 24% low in Kvco.
     - Moderate
     - Windows sized in periods predicted from the codes below. Codes 12 to 31 agree with the old bench within 0.4%.
     - Now: range bench.
   * - W-2
     - Opening the pump's preset switch kicks VCTRL up by 44 mV within 3 ns, which adds 35 to 131 ps to the start
       error and slows the first cycle. The model has no such step.
     - Moderate
     - The output switch opens first, with half-size dummies, before the taps and the string, and the arrays keep
       running through the release, so the kick is 1.7 mV at most. The model carries the measured kick. See case 32.
     - Now: ``preset_kick_mv`` of the model bench. Outside CI: ``charge_pump_preset``.
   * - W-3
     - The PFD's reset pulse is 575 ps at typical (412 to 815 ps over corners), not 300 ps.
     - Minor
     - The lock window's delay chain is sized for the measured pulse, and the model bench measures it at each
       corner.
     - Now: ``pfd_reset_ps`` of the model bench. Outside CI: the ``lock_window`` bench.
   * - W-4
     - The gain calibration does not see the pump current, so an error in the pump's reference goes straight into
       the bandwidth.
     - Moderate
     - None in the loop. The pump's reference is the bandgap's V_BG over rppd, the filter's type, so Icp·R1 holds
       over the resistor corner and the supply (0.629 to 0.644 V at the three corners, ``doc/runs/reference.md``),
       and the planted circuit fault shows the size of the effect.
     - Now: the planted pump fault against ``loop_bandwidth``.
   * - W-5
     - The drawn ring runs at 0.87 to 0.90 of its bare schematic (ring bench, ``signoff run signoff/ring.toml``),
       not at the 0.45 to 0.8 that the plan allowed for, and the range bench on the first drawing ran 9 to 14% faster
       than the schematic with its estimated wire loads. Each phase node carries 28.5 to 28.9 fF of extracted wire.
     - Minor
     - None needed. The top band stays at 917 MHz on the ring alone at the slow corner, so the band plan and the
       gain calibration's target were kept.
     - Now: ``ring_top`` of ``signoff/ring.toml`` and the range bench, both on the extracted ring.
   * - W-6
     - The phase buffer's input offset is 16 mV sigma at the slow corner. On the extracted ring the phases bench gives
       8.5 to 42.8 ps of spacing error and 47.4 to 53.7% duty over 20 samples, while the ring alone, with the buffers
       held free of mismatch, gives 3.3 to 4.6 ps. The current mirror gives about three times the pair's share,
       because at a crossing near VREG/2 the PMOS pair and its tail have little headroom from a 1.14 V supply.
     - Serious
     - Open. Seven variants are recorded in ``doc/failures/buffer-offset-redesign.md``. Larger input devices need about
       three times the ring node load, and the mirror-less pair raises the stopped-input current to about 1 mA.
     - Now: ``phase_spacing`` and ``duty_cycle`` of the phases bench, and the ``buffer_offset`` bench.
   * - W-7
     - The jitter budget (an estimate) gives 9.02 ps at the slow corner on the extracted ring, of which the regulator's
       output noise gives 7.98 ps against its 3 ps share. The free ring gives -101.0 dBc/Hz at 1 MHz against the
       -105 dBc/Hz target, and VREG moves the ring by 1.59 GHz/V.
     - Moderate
     - The row and its stretch are met. A quieter error amplifier or a regulator loop slow against the PLL's
       crossover would lower the largest share. The tap's RC filter would not, because the string and tap give about
       6% of the noise power.
     - Now: jitter bench, ``doc/phase_noise.png``.
   * - W-8
     - The model's band table reads one period within a few cycles of each VCTRL step, so its points scatter by 0.3
       to 0.7% from code to code. Kvco at the lock point can move by about 12% and the pump code by one, and the model
       agreement moved from 24.1% to 31.5% at typical on the schematic when the table was cut to three levels.
     - Moderate
     - Open. Each level must be read over more periods after a longer settle.
     - Now: ``model_agreement`` of the loop bench.
   * - W-9
     - On the extracted ring the ring bench's operating point failed gmin and source stepping at typical and fast.
     - Minor
     - The ring bench starts from its held levels without an operating point.
     - Now: the ring bench of ``signoff/ring.toml``.
   * - W-10
     - The plan's third pole, at 40 MHz or above, is meant to remove the reference ripple, but a pole at 64 MHz passes
       about 80% of a 50 MHz tone. The ring's VCTRL input measures 106 to 125 fF against the 150 fF that C3 assumes,
       so the pole sits near 75 MHz. In the spur bench the ripple at 100 MHz is still 0.78 to 0.87 of that at 50 MHz at
       every corner, so the spur is set by the pump's charge each cycle and the shunt capacitance, not by the pole.
     - Minor
     - None. The row is met by at least 19 dB (-54.95 dBc at the slow corner, N = 12, spur bench in the CI run of
       fb34507, schematic PFD, pump and filter). A pole low enough to remove the ripple would sit within a decade of
       the crossover and cost phase margin.
     - Now: ``reference_spur`` of the spur bench, with the ripple at each harmonic.
   * - W-11
     - The jitter row was judged at 600 MHz alone. At 400 MHz VREG's noise gives 1.5 times the time jitter, 14.95 ps
       at the slow corner against 14 ps.
     - Serious
     - Error amplifier at four times its current, feedback divider at 250 kΩ a half
       (``doc/failures/jitter-400mhz-regulator-noise.md``).
     - Now: ``rms_400_ps`` and ``rms_600_ps`` of the jitter bench, ``rms_ps`` the worse.
   * - W-12
     - The README said that the fine range takes up temperature drift and gave the slow-cold start from EN, not from
       a supply ramp.
     - Minor
     - Both sentences corrected, with a recalibration after a temperature change.
     - None.
   * - X-1
     - At the fast-hot-low crossing (ff, 125 °C, 1.14 V, passives bcs) VREG sits 5.61 mV above its tap at code 0,
       0.51 of a code step, while the typical corner and the other crossings give -2.2 to -3.5 mV. The wide,
       short pass device leaks on the fast process when hot, and the cascoded amplifier output stops about 0.2 V
       under VDD, so at the lightest load the output cannot be shut far enough.
     - Minor
     - Open. Lengthen the pass device or give the amplifier's output a path nearer VDD
       (``doc/failures/regulator-fast-hot-low-code0.md``). The lowest band stays far under 400 MHz.
     - Outside CI: ``make crossings``, regulator_static at fast-hot-low.
   * - X-2
     - The pump's bias comes from rppd so that Icp·R1 does not follow the resistor corner. With the passives swapped
       it moves a sixth to a quarter as far as R1 does: 0.531 V for ss with bcs passives against 0.558 V at the slow
       corner, and 0.730 V for ff with wcs passives against 0.707 V at the fast corner (0.627 V at typical). The
       locked corners therefore do not bracket the loop gain.
     - Minor
     - None. Scaled from the model's crossovers of 1.21 to 2.46 MHz, the crossings give about 1.15 to 2.54 MHz,
       inside 1 to 4 MHz. The model bench was not run at the crossings.
     - Outside CI: ``make crossings``, charge_pump_dc and loop_filter_ac at slow-bcs and fast-wcs.
   * - X-3
     - Fed straight from the bandgap, the string carries the bandgap's current noise at its full resistance. VREG
       noise at the slow corner rose from 64 to 671 nV/√Hz at 100 kHz, and the jitter estimate from 8.95 to 37.1 ps.
     - Serious
     - Six cap_cmim units on the bandgap's output with 16 kΩ in series filter the string current above 57 kHz, which
       a band step never waits for because the current does not change with the code. The logic's start wait grows
       from 5 to 10 µs so that the filter's 2.8 µs settles before the first count. The estimate is 11.7 ps, and the
       stretch row is missed (``doc/failures/reference-string-noise.md``).
     - Now: ``jitter`` of the jitter bench at the slow corner, and the logic bench's start-wait check.

The tree was reviewed again at commit 2d0cd3f as netlists, benches and waveforms, with its CI run whole on a clean
clone. That review read the phase buffer and its failure notes, the pump's preset path and the filter, the regulator
and its noise record, the model bench's parameter runs, the ring layout, the phase noise by source, the lock transient
and cold start plots, the datasheet and the pending list. The phase margin at N = 8 at typical, recomputed by hand
from the model bench's printed filter, Kvco and pump current, agreed with the bench within 1°. The changes that the
review made to the plan (the phase outputs, the preset switch and the noise levers) were then read against the
specification by a reading that had no part in them. The review added the cases 30 to 42.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - The phase buffers were held to about 4 fF an input, so their 1 µm by 0.13 µm input pair and near-threshold
       mirror give 16 mV rms of input offset, about 5 ps rms of delay a buffer at 3.4 mV/ps of slew. The phases bench
       gave 6.5 to 37.3 ps of spacing error and 47.1 to 53.6% duty at the slow corner. The 4 fF limit was never
       needed, because a ring node carries about 200 fF of its own.
     - Serious
     - Open. The plan's Phase outputs section asks for 3 mV rms input-referred, accepts 20 to 25 fF an input with
       the band plan measured again, and adds EN so that a stopped ring draws nothing. The buffer is unchanged (case
       W-6).
     - Now: the phases bench with 20 samples at every corner at 600 and 400 MHz, whose ``phase_spacing`` and
       ``duty_cycle`` rows are missed and listed in ``signoff/pending``. Outside CI: the ``buffer_offset`` bench.
   * - 31
     - The 400 MHz duty figures were printed only as ``duty_400_pct``, which no row judges, so a buffer that missed
       at 400 MHz passed.
     - Moderate
     - The duty figures of both frequencies are printed as ``duty_pct``, which the duty row reads, and the 400 MHz
       ones again as ``duty_400_pct``. The row's description names both frequencies.
     - Now: ``duty_cycle`` of the phases bench at every corner.
   * - 32
     - The preset switch (8 µm and 16 µm, about 250 Ω) sits on VOUT, where the shunt is 0.55 pF, although R1
       (12.6 kΩ) sets the preset's time constant anyway. Opening it kicks VCTRL by 44 mV within 3 ns, which adds 35
       to 131 ps to the error of the first cycle, and the model has no such step.
     - Serious (model agreement)
     - A 4 µm and 8 µm switch with half-size dummies in antiphase, opened about 1 ns before the taps and 2.5 ns
       before the string stops, with the pump's arrays running through the release. The kick is 1.7 mV at most at
       typical, slow and fast, and the model carries the kick that the model bench measures.
     - Outside CI: ``charge_pump_preset`` prints the kick and the settling time at every corner. Now:
       ``model_error_pct`` of the loop bench.
   * - 33
     - The model's band table read each code two cycles after its start and half a cycle after each VCTRL step,
       while VREG still moved. The table scattered 0.3 to 0.7% from code to code, which moves Kvco by about 12% and
       the pump code by one, and a kink of the piecewise-linear curve at VDD/2 gave N = 11 a Kvco of 361 MHz/V
       against 173 to 233 MHz/V at the other N (typical). The model missed the transistors by 22 to 32%.
     - Serious (model agreement)
     - Each code is read on a settled regulator over several periods, with more VCTRL levels near the lock region.
       Each reading is moved to its own code's settled VREG, and the model's VREG takes the regulator's measured
       delay, two poles, start and creep.
     - Now: ``table_smoothness_pct`` of the model bench, and ``model_error_pct`` of the loop bench at every corner.
   * - 34
     - CI took 80 minutes (53 for the rows and 21 for the faults) against the specification's 30-minute aim, and
       four model runs timed out on a busy machine. The model bench ran six times, and its run at the slow corner
       at 125 °C repeated the slow corner, which is at 125 °C already.
     - Serious (CI time)
     - The band table and the model bench's block runs go in parallel single-thread runs, and the loop bench's
       settling and transistor runs go side by side. A deck that another bench of the same run has simulated with
       the same inputs is not simulated again, and each time-out is twice the measured wall time. The CI runs of
       commits c59238a and c19e396 still took 41.1 and 35.5 minutes, so the aim stays open.
     - The wall time of every whole CI run, recorded in the README, and ``bench-cpu-time`` in ``signoff/pending``.
       Now: unit tests of the shared runs and of the runs placed side by side.
   * - 35
     - The regulator gave 7.98 ps of the 9.02 ps jitter estimate. Almost all of it is the error amplifier's flicker
       noise, doubled by the halved feedback and passed by the 1 MHz regulator loop, so the reference filter is not
       the lever.
     - Moderate (row met)
     - Open. The levers are those of case 44, taken together with the supply rejection of cases 45 and 54. With
       the bandgap feeding the string the regulator gives 11.31 ps of an
       11.98 ps estimate (jitter bench of the CI run of commit c59238a, extracted ring), and the stretch row is
       missed (case X-3).
     - Now: ``regulator_ps`` and the other shares of the jitter bench at the slow corner.
   * - 36
     - The datasheet named a scratch folder of the run that made it, and the lock transient, tuning curve and cold
       start plots came from runs made before the ring was drawn.
     - Minor
     - The datasheet names its runs by paths inside the project, and the lock transient and tuning curves come from
       CI runs of the extracted ring. The cold start plot still comes from ``tests/cases/model_typical.params``,
       which was measured on the schematic before the ring was drawn.
     - Reading. The datasheet names the command and commit of its runs, and the plot titles name the extracted
       ring. No test checks either.
   * - 37
     - The ring's own share of the spacing error is over its 1.5 ps. The phases bench's ``core_b_deg`` gives a skew
       of core B against core A of 2.7 ps rms at 600 MHz at the slow corner (5.9 ps at worst in 20 samples), 3.0 ps
       rms at typical and 3.8 ps rms at fast (8.2 ps at worst), and 5.5 to 8.7 ps rms at 400 MHz. With perfect
       buffers the slow corner keeps 1.1 ps of margin to the specification's 7 ps, and the fast corner none.
     - Serious
     - Open. Stronger coupling and better matched cores, after the device group that sets the skew is found by
       holding one group at a time free of mismatch, with the layout following any change of size. The ring is
       unchanged.
     - Now: ``core_b_deg`` and ``spacing_error_ps`` of the phases bench at every corner, 20 samples. Case 51 shows
       that ``core_b_deg`` is not the ring's whole share.
   * - 38
     - The buffer budget turned DC offset into delay at 3.4 mV/ps, which predicts 4.7 ps rms a buffer from the
       first stage's 16 mV, while the phases bench showed about twice that (37.3 ps at worst). The later stages'
       mismatch is referred through the first stage's slow output, which a DC offset bench does not see, so a buffer
       could meet 3 mV and still miss.
     - Serious
     - The buffer is judged by its delay spread at speed, 0.9 ps rms on the mismatch bench, and its DC offset is
       only a guide.
     - Outside CI: ``buffer_mismatch`` gives the spread of eight buffer delays at 600 MHz over 20 slow samples,
       against a 2.5 ps stretch row that gates nothing. Planned: the 0.9 ps rms target, and the buffers' delay
       spread in each sample of the phases bench.
   * - 39
     - Averaging resistors between neighbouring buffers' first stages were offered as a fallback. At 600 MHz the
       neighbours of a switching buffer sit ±0.64 V from the crossing, far outside the pair's linear range of ±0.2
       to ±0.4 V, so the resistors add clipped levels and halve the stage's slope instead of averaging the offset.
     - Moderate
     - None. The resistors were dropped, and device area is the lever.
     - None needed. The buffer has no averaging resistors.
   * - 40
     - Taking the buffers' EN from the regulator enable leaves them on in the one recorded stopped-ring case (core A
       latched at 0.71 V with the regulator on) and in calibration failure, where reg_en stays high. A first stage
       freed from the equal-input rule would then draw 0.86 to 1.47 mA a buffer, 3.4 to 5.9 mA in all, until the
       host writes CONTROL.
     - Moderate
     - A logic output ph_en, low in reset, in the start wait, after a dead-ring return and in calibration failure.
       Until the buffer has EN, a stopped ring with equal inputs still draws the fight current of
       ``buffer-stopped-inputs`` in ``signoff/pending``.
     - Planned: the logic bench's check of ph_en in each state, and ``buffer_static`` with EN low.
   * - 41
     - A regulator loop slowed under the PLL's bandwidth was offered against the amplifier's flicker noise. With the
       ring's load of about 1 kΩ the output pole already sits near 1.5 MHz on 101 pF, so a 50 kHz loop needs about
       30 nF (20 mm² of cap_cmim), takes over 10 µs to settle a band step, and leaves no loop gain for 24 dB of
       supply rejection from 0.1 to 20 MHz.
     - Moderate
     - None. The slow loop was dropped in favour of gate area and bias in the amplifier, a feedback that does not
       double its noise, or chopping above 25 MHz.
     - Outside CI: ``regulator_noise`` at codes 0, 16 and 31. Now: ``regulator_ps`` of the jitter bench.
   * - 42
     - The phase-spacing budget also put 7 ps on 400 MHz, where the ring alone gave 6.4 to 7.0 ps in two samples at
       half the slew. The specification judges spacing at 600 MHz only.
     - Moderate
     - The budget holds 7 ps at 600 MHz. The 400 MHz figure is printed and not judged.
     - Now: ``spacing_error_400_ps`` of the phases bench. The ``phase_spacing`` row reads the 600 MHz figure alone.

The tree was reviewed once more at commit e8b34c5 as netlists, benches, records and waveforms, with its CI run whole
on a clean clone. That review read the regulator and the bandgap with their noise, rejection and supply-step records,
the phase buffer and the phases bench with the waveforms of its slow samples, and the loop bench's comparison with
the model and its failure notes. Six short runs at the slow corner (the regulator's noise and AC at code 24, and
operating points of single devices) backed its regulator and buffer figures. A reading of the changed plan that had
no part in it added the cases 54 to 58, and replaced the charge-pumped NMOS follower of case 45 by the pass stage of
case 54. The review added the cases 43 to 59.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 43
     - ``model_agreement`` compared the model with the ten transistor cycles from the preset level, where the
       model's band table runs 0.42% (typical) to 0.61% (slow) off the settled transistor ring. At N = 12 a 0.1%
       frequency error alone drifts 20 ps a reference cycle, 10% of the 2 ns step over ten cycles, so the table
       error by itself is the size of the 30.9 to 41.2% misses, while the settling run agrees with the transistors
       within 1.4%. The specification starts the ten transistor cycles in lock, and case 13 had moved them to the
       preset level too.
     - Serious
     - The ten transistor cycles and the model each start in their own lock with a 2 ns phase step, and
       ``model_error_pct`` compares those two responses. The settling run keeps the preset start for ``lock_us``.
       The model's frequency error at the preset level is printed beside it, with a target of 0.2%.
     - Now: ``model_error_pct`` of the loop bench from lock, and ``model_preset_error_pct``, at the three corners.
   * - 44
     - The regulator gives 11.3 ps of the 11.98 ps jitter estimate. VREG carries 280 nV/√Hz at 100 kHz and
       25 nV/√Hz at 1 MHz at code 24 at the slow corner, and the ring's VREG gain is about 1.6 GHz/V. Half of that
       jitter power is the bandgap, 38% the error amplifier and 12% the string, tap tree and tap filter. VREG noise
       times f² is flat from 57 kHz to 1 MHz, so even an infinitely slow filter on IREF would leave 8 ps.
     - Serious
     - In place of the IREF filter, a slow filter after the tap tree at the amplifier's reference input (about
       1.25 MΩ of rhigh and 20 pF) with a bypass that the logic's ref_bypass closes while the band moves (case 55),
       and an error amplifier with about four times its current. The estimate is about 3 ps. The amplifier's current
       is built (case W-11), the filter and its bypass are not (``reference-bypass`` in ``signoff/pending``).
     - Now: ``regulator_400_ps`` and ``regulator_600_ps`` of the jitter bench at the slow corner. Planned:
       ``regulator_noise`` by device group at the slow corner, and the logic bench's ref_bypass cases.
   * - 45
     - Supply rejection is near 0 dB from 0.1 to 20 MHz. The Miller capacitor ties the pass gate to VREG, so the
       PMOS pass device acts as a diode to VDD, and a 10 mV step moves VREG by 7.6 mV and the phases by 1.9 ns. The
       plan's 24 dB would still leave about 160 ps, and 50 ps needs 34 dB. At the lock code at slow the PMOS has
       0.28 V of headroom and a drain conductance a quarter of the ring's load conductance, which allows about
       13.6 dB at best.
     - Serious (plan target)
     - Open. The NMOS follower on a charge-pumped gate rail first proposed here gave way to the pass stage of case
       54. The target is 34 dB from 0.1 to 5 MHz and 24 dB on to 20 MHz at the lock codes.
     - Outside CI: ``regulator_rejection`` at every code (0.09 dB at its worst code at typical, commit a106e1d,
       schematic) and ``make supply-step CORNER=typical`` (1928 ps at commit b1463e0), both open in
       ``signoff/pending``. Planned: the supply step at the slow and fast corners.
   * - 46
     - The tap tree's code buffers and n-wells move the reference node by 58.5 mV/V at 1 MHz, -24 dB at VREG after
       the doubling feedback, which alone holds any pass stage near the old target.
     - Moderate
     - A filtered rail for the code buffers and the tree's wells, or the slow filter of case 44 placed after the
       tree.
     - Planned: ``regulator_rejection`` printing the reference node's rejection beside VREG's, which it does not
       print today.
   * - 47
     - No corner locks above code 24, while codes 25 to 31 (0.88 to 1.00 V) put the pass device in triode at slow
       (0.14 V of headroom at code 31) and size it for a current that only the start needs.
     - Moderate
     - Cap the string near 0.90 V, which still reaches about 780 MHz at slow against the band plan's 700 MHz, and
       run ``ring_start`` again at the new top code. The string still rises to about 0.99 V at code 31.
     - Now: the range bench at every code and corner. Outside CI: ``regulator_static`` and ``ring_start``.
       Planned: both at the new top code at the slow corner.
   * - 48
     - The IREF filter turns the start into a ramp (0.881 V after 3.5 µs at slow-cold on the way to 1.0 V), while
       the ring does not start from rest at 0.55 V or less. Only slow-cold was run again after the filter went in.
     - Moderate
     - The bypass of case 44 brings the rise back under 1 µs, and ``ring_start`` is run again at four corners on
       the final reference. Until then the logic waits 10 µs at band 31 before the search.
     - Outside CI: ``ring_start`` at slow-cold on the filtered reference, in its 45° mode from 1.95 µs (commit
       e91a4e8, ``doc/runs/ring-start-slow-cold-reference.txt``). Planned: ``ring_start`` at typical, slow, fast and
       slow-cold on the final reference.
   * - 49
     - The buffer's delay, not its DC offset, sets both phase rows. It takes 339 ps from the ring crossing to PHk at
       slow and spreads by 8.5 ps rms within a sample, of which the 16 mV offset explains 4.1 ps. The later stages
       give the rest, because a stage spreads by 2 to 3% of its delay, so a perfect 3 mV pair ahead of today's later
       stages would still leave about 10 ps rms. The kit draws a length error once for each device line, worth
       3.5 mV at a 1 µm by 0.13 µm PMOS gate whatever its area.
     - Serious
     - A delay of 90 ps or less at slow with about 1% rms a stage, a rise-minus-fall spread of 6 ps rms at 600 MHz
       and 9 ps at 400 MHz, and an input pair with L of 0.26 µm or more whose fingers are separate device lines.
     - Planned: ``buffer_mismatch`` at speed on recorded ring nodes, and the phases bench printing each buffer's
       delay. Now: ``phase_spacing`` and ``duty_cycle`` of the phases bench show the miss.
   * - 50
     - Each buffer input drives two gates (paths A and B) and each ring node two inputs. A 2.5 mV pair needs about
       1.5 µm² a gate, about 19 fF, so 76 fF a node, which brings ``ring_top`` from 917 to about 690 MHz at slow, and
       a coupler three to four times as strong, as the core skew needs, would bring it to 565 to 660 MHz. The buffer
       and core skew fixes drew on the same unstated margin.
     - Serious
     - One input pair shared by both paths of a buffer, a node-load budget that keeps ``ring_top`` at 700 MHz or
       more at slow with 600 MHz locking at or below code 24, and the ring scaled by a common factor k to pay for the
       loads.
     - Now: ``ring_top`` of ``signoff/ring.toml`` (917.4 MHz at slow in the CI run of commit c59238a, extracted
       ring), the range bench, and the band that the loop bench picks for 600 MHz at slow. Planned: the same after
       each change of the buffer or ring.
   * - 51
     - ``core_b_deg`` is not the ring's share. The bench saves N0, N4, N1 and N5 only and times the rising N1 - N5
       crossing after N0 - N4. Over eight slow samples the falling-edge skew is 2.44 ps rms against 1.83 ps rising,
       the half-period error of N0 - N4 is 1.8 ps rms, and the quadrature inside a core is not recorded.
     - Serious
     - The ring's crossing error from all eight differential crossings on both edges, printed in each sample, with a
       target of 1.5 ps rms.
     - Planned: phases bench at every corner. Today it prints ``core_b_deg`` from the rising crossings of two
       pairs.
   * - 52
     - At 45° neighbouring coupler nodes differ by about 0.46 V, where an 8 µm diode conducts only about 20 µA, so
       the linear model of the coupler does not hold. A VREG ramp to 0.6 V locks core B 84 to 98° after core A, and
       the mode cases of ``ring_start`` never ran at slow, fast or slow-cold, while three of ten stopped at typical.
     - Serious
     - Every change of the coupler is checked for the 45° mode from rest, from the top code, and on a step from the
       top code to the fast corner's 400 MHz band, at four corners. The coupler has not changed since.
     - Outside CI: ``ring_start`` from rest at code 31 at four corners, and its mode cases at typical
       (``ring-cold-start`` in ``signoff/pending``). Now: the phases bench fails a sample whose core B lies more than
       5° from 45°. Planned: the step to the 400 MHz band, and the mode cases at slow, fast and slow-cold.
   * - 53
     - The phases record is not settled. The start kick puts core B in phase with core A 2 ns before the record,
       the first of the four averaged cycles differs from the last by up to 4.9 ps at 600 MHz and 8.6 ps at
       400 MHz, VREG still climbs by 0.7 to 3 mV a cycle, and falling edges are not judged. The short buffer benches
       drive the buffer at 0.25 to 0.45 V rather than at the ring's crossing of 0.10 to 0.14 V.
     - Moderate
     - Core B starts at 45°, ten cycles or more pass before the measurement, each cycle is judged against its own
       period on both edges, and the short benches are driven by piecewise-linear copies of recorded ring nodes.
     - Planned: phases bench, and ``buffer_mismatch`` and ``buffer_offset`` on recorded nodes.
   * - 54
     - The first change of the plan put the pass device on an NMOS follower with a charge-pumped gate rail (about
       1.35 V at slow). With its clock static the rail sits below VDD, so no operating point reaches the lock codes
       (VREG would stop near 0.65 V), and the operating point, AC and noise analyses that ``regulator_static``,
       ``regulator_rejection``, ``regulator_noise``, the jitter bench and the phases bench rest on could not bias it
       without an ideal source.
     - Serious
     - The regulator keeps a DC operating point with a PMOS pass stage whose gate follows VDD at high frequency, a
       feed-forward path that cancels its drain-conductance path, more loop gain and a ring scaled by k. The target
       is unchanged, and if three recorded attempts miss it, it stays pending with its best figure. The
       charge-pumped rail was never built.
     - Outside CI: ``regulator_rejection`` and ``regulator_noise`` on the present regulator. Planned: both at the
       lock codes on the new pass stage.
   * - 55
     - The bypass was to close from enable to the end of each band wait, but the final band choice can move the
       band one code before the gain counts, and a dead-ring retry, a lost lock, a DIVIDE write or a time-out enters
       the start wait with the regulator already on. With the 25 µs filter unsettled the gain counts read 15 counts
       wrong (12.6%), Icp comes out one code high and the -3 dB bandwidth reaches about 4.1 MHz.
     - Serious
     - ref_bypass closes on every entry to the start wait, through each band wait and through the hold after the
       final choice, and opens from the gain counts on. The model carries the filter and ref_bypass.
     - Planned: the logic bench's check of ref_bypass in each state, with a case where the final choice differs
       from the last trial.
   * - 56
     - Ten more cycles at the phases bench's measuring step add about 70% to its CPU (49 to about 83 CPU minutes),
       about 5 minutes of CI wall time, while CI is already over the specification's 30-minute aim.
     - Serious (CI time)
     - The settling cycles start from the node voltages of the last search run, or run at 30 steps a cycle.
     - Now: ``cpu_minutes`` of the phases bench (49 CPU minutes for 60 samples in the CI run of commit c59238a).
       Planned: the same with the settling cycles of case 53.
   * - 57
     - VREG moves the ring 5.4 times as hard as VCTRL, so 1.1 mV of VREG ripple at 50 MHz alone gives about
       -35 dBc, while the spur bench sees only the PFD, pump and filter.
     - Moderate
     - The regulator's transient bench prints VREG's ripple at the reference frequency and its second harmonic at
       the lock codes, with a target of 0.2 mV, and the spur figure adds that path once anything clocked feeds the
       regulator. The regulator contains no clocked circuit today.
     - Planned: the ripple at 50 and 100 MHz in the regulator's transient bench. ``regulator_load`` prints only the
       ripple from 1.2 GHz load pulses at code 31.
   * - 58
     - Scaling the ring by k scales its VCTRL input (105 to 124 fF today) to 0.32 to 0.57 pF at k of 3 to 4.6,
       which pulls the second pole to 15 to 19 MHz and the worst phase margin from 56.6° to 51 to 55°.
     - Moderate
     - The tuning devices keep their size when the ring is scaled, or the filter is derived again from the measured
       VCTRL input. The ring is not scaled yet.
     - Now: ``pm_deg`` of the model bench at every corner and N, on the filter fitted with the measured VCTRL input
       (56.6° at worst in the CI run of commit c59238a, model).
   * - 59
     - The logic runs from REF, so a stopped reference leaves lock asserted while the PFD, seeing only FB edges,
       drives VCTRL to one end and the phases run off frequency.
     - Moderate
     - A watchdog in the FB domain drops lock and the pump enable after 64 FB cycles without a REF edge and sets a
       sticky reference-lost flag, and the logic recalibrates when REF returns.
     - Planned: a logic bench case with REF stopped for 5 µs in lock and then restarted.
