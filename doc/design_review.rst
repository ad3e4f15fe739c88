Design review
=============

The plan of the PLL was reviewed before any circuit was designed, by reviewers who had no part in it and worked only
from the specification and the plan. They worked concrete cases through it and recomputed its budgets. The table
below keeps each fault that was shown, with its fix and the test or run that covers it. A second reading of the plan
added the cases R2-1 to R2-5, each checked by the shortest simulation that shows it where a built block allows.

Figures in the failing cases are the reviewers' hand calculations on the plan. Figures in the other columns come
from schematic runs, named where they are given.

"Now" means that the test or run exists in this tree and is part of ``make test``. "Planned" means that the part
that carries the test is not built yet, and the part stands in ``signoff/pending``.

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
     - Now: the loop bench measures the VCTRL capacitance and computes the margin on the simulated filter network
       with the half-period delay (``margin_deg``). Planned: ``pm_deg`` of the model bench at every N.
   * - 2
     - The bandwidth was not defined, and the closed-loop -3 dB figure is 1.6 to 1.8 times the crossover.
     - Moderate
     - ``bw_mhz`` is the open-loop crossover. ``bw_3db_mhz`` is printed beside it.
     - Now: ``crossover_mhz`` of the loop bench. Planned: model bench.
   * - 3
     - The RTN is referred to VREG but VCTRL to ground, so Kvco is no fixed fraction of f across bands.
     - Moderate
     - Kvco is printed for every band, and the calibration sets the pump current from the measured gain.
     - Now: ``kvco<code>_per_f`` of the range bench, and the pump code chosen from the measured Kvco in the loop
       bench. Planned: logic bench cases for weak and strong gain.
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
       divider fitted at the corner, and ten reference cycles on transistors. Each band trial starts from its own
       operating point, so no regulator settling is simulated in the search.
     - Now: ``cpu_minutes`` of the loop bench. The whole transistor loop is ``make loop-whole``.
   * - 9
     - VREG is a fixed fraction of VDD, so a 5% supply change moves the frequency by 7.5% or more and lock is lost.
     - Serious
     - 32 narrow bands, VCTRL within 0.1 V of mid-window after calibration, recalibration after a lost lock. A string
       top that does not follow VDD is the next improvement.
     - Planned: model case across supply and temperature. See R2-1.
   * - 10
     - Each 32-cycle window was judged alone, so a frequency error under 3% never dropped lock.
     - Serious
     - Lock on the running REF minus FB count, dropped on a move of two. A DIVIDE write drops lock.
     - Planned: logic bench cases.
   * - 11
     - A counter in the FB domain hung or ended the search with a dead ring.
     - Serious
     - Gray counter sampled on the falling edge of REF, saturating differences, zero count as a failed trial.
     - Planned: logic bench cases for a dead ring and a fast ring.
   * - 12
     - Standby during the band search held a partial code, and lock never came.
     - Serious
     - Standby only from lock. No lock within 10 µs restarts the calibration.
     - Planned: logic bench cases with standby at each search step.
   * - R2-1
     - The string divides VDD, so a loop calibrated at 1.14 V and run at 1.26 V sees VREG 10.5% higher, which the
       VCTRL window cannot correct.
     - Serious
     - Open. The fix is a string top that does not follow VDD, with the fine range sized for the remaining drift.
       The regulator bench measures the VREG change with VDD.
     - Planned: a check that a band chosen at one supply and temperature extreme reaches its target at the others.
   * - R2-2
     - Lock asserted on counts alone passes the relock row with a dead pump, because a 0.2% error slips one count
       in 500 cycles.
     - Serious
     - The lock detector also needs a phase window of about 1 ns on UP and DN for all 96 cycles, and drops lock
       when the error stays outside it.
     - Planned: logic bench case with a stopped pump after standby.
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
     - Now: ``make settle`` (band step bench, regulator and ring, outside CI because each step is a 5 µs run).
       Planned: the wait in the logic and the model.

These cases were worked through in the review and held: the sign chain from PFD through pump to VCTRL with a negative
Kvco, the direction of the band search, the single stable coupler mode with core B at +45°, the standby droop, the
reference spur estimate, the power estimate, the filter area and the refusal of N outside 8 to 12.
