# Jitter from the bandgap's noise on the string

With the string first fed straight from the bandgap (commit 972b504), the jitter bench at the slow corner gave 37.1 ps
against 14 ps, with the regulator at 36.9 ps. VREG noise was 671 nV/√Hz at 100 kHz and 64.5 nV/√Hz at 1 MHz, against
64 and 25 nV/√Hz when the string divided VDD (jitter 8.95 ps in the CI run of 0fdfcec).

A noise run of the jitter bench's own regulator deck (slow corner, code 24, `noise v(VREG)` with the per-device totals
of ngspice's noise2 plot, 100 kHz to 10 MHz) put almost all of the 281 µV rms in the bandgap: its core sources, the
amplifier pair and load, and the core resistors. The branches carry 6.25 µA, so the relative noise of IREF_STRING is
high, and a current-fed string turns it into tap noise at the string's full resistance.

The string current is constant for every code, so it can be filtered hard without slowing a band step. A capacitor on
the bandgap's output node shunts the noise current above a corner of 1/(2π·R·C), with R the string plus any series
resistor. Four variants were run with `signoff sim signoff/pll.toml jitter --corner slow -j 1` (extracted ring,
schematic regulator and bandgap, estimates):

| Variant | Time constant | VREG noise at 100 kHz | Regulator | Jitter |
|---|---|---|---|---|
| No filter (972b504) | none | 671 nV/√Hz | 36.9 ps | 37.1 ps |
| 3 units on IREF, 16 kΩ in series | 1.4 µs | 435 nV/√Hz | 15.0 ps | 15.5 ps |
| 6 units on tap31, no series resistor | 2.0 µs | 350 nV/√Hz | 12.8 ps | 13.4 ps |
| 6 units on IREF, 16 kΩ in series (kept) | 2.8 µs | 284 nV/√Hz | 11.1 ps | 11.7 ps |
| 10 units on IREF, 16 kΩ in series | 4.7 µs | 194 nV/√Hz | 9.5 ps | 10.2 ps |

A unit is a 75 µm square cap_cmim of about 8.4 pF. The 1 MHz noise stayed at 24 to 25 nV/√Hz in every variant, which
is the error amplifier's own floor.

The filter must settle before the band search reads a count. The search's first count starts one band wait after the
start wait, so with the start wait at 500 reference cycles (10 µs) the count begins about 15 µs after enable, 5.2 time
constants of the kept variant, or 0.55% of VREG (a quarter of a code step). The 4.7 µs variant would leave 4.6% there
and needs a start wait of about 30 µs, so it was not taken. The start wait moved from 250 to 500 cycles in
rtl/pll_ctrl.sv and its bench.

The kept variant meets the jitter row with 2.3 ps of margin but misses the 11 ps stretch row, which the VDD-divided
string met. The next levers are more current in the bandgap's core, whose thermal noise falls with it, and a lower
amplifier floor.
