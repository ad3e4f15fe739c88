Design review
=============

The plan of the PLL was reviewed before any circuit was designed, in readings that had no part in it and worked only
from the specification and the plan. The review worked concrete cases through the plan and recomputed its budgets.
The table below keeps each fault that it showed, with its fix and the test or run that covers it. A second reading
of the plan added the cases R2-1 to R2-5. The first closed loop was then reviewed as netlists, benches and
waveforms, and that review added the cases 13 to 29, with the changes it made to the plan.

Figures in the failing cases are the review's hand calculations, or figures of the schematic runs that it read.
Figures in the other columns come from schematic runs, from the extracted ring or from the model, named where they
are given. Jitter and phase noise figures are estimates.

"Now" means that the test or run exists in this tree and is part of ``make test``. "Outside CI" names a make
target whose results are recorded in ``doc/runs/``. "Planned" means that the part that carries the test is not
built yet, and the part stands in ``signoff/pending``.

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
     - Open. The switch's charge injection must be balanced or the model must carry it.
     - Now: ``model_error_pct`` of the loop bench.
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
       so the pole sits near 75 MHz. In the spur bench the ripple at 100 MHz is still 0.79 to 0.88 of that at 50 MHz at
       every corner, so the spur is set by the pump's charge each cycle and the shunt capacitance, not by the pole.
     - Minor
     - None. The row is met by at least 20 dB (-55.6 dBc at the slow corner, N = 12). A pole low enough to remove
       the ripple would sit within a decade of the crossover and cost phase margin.
     - Now: ``reference_spur`` of the spur bench, with the ripple at each harmonic.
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
