# Band table reads the ring before the regulator settles

Every code of the band table starts from its own operating point, where the held ring draws another current than the
running ring. The regulator's loop then moves the pass gate slowly through its Miller capacitance, so VREG stands a
few millivolts away from its settled level for several hundred nanoseconds, while the table reads its periods in the
first few tens of nanoseconds. The logic counts a band only after its 8 µs band wait, and the closed loop runs on a
settled regulator, so the table must give the ring's frequency on the settled regulator.

## What was seen

At typical, band 20 held at VCTRL = 0.6 V from its operating point (hand-run deck of regulator, extracted ring,
buffers and phase loads, corner header of the range bench on 25caaa9):

| Time after the start | 20 to 40 ns | 180 to 200 ns | 380 to 400 ns | 580 to 600 ns |
|---|---|---|---|---|
| VREG (mV) | 783.66 | 781.24 | 779.59 | 778.87 |
| Pass gate (mV) | 705.19 | 706.02 | 706.53 | 706.75 |
| Ring (MHz) | 598.83 | 593.68 | 590.46 | 588.99 |

VREG falls with a time constant of 210 to 290 ns towards about 778.4 mV. The range bench's table on 25caaa9 read
598.05 MHz there, 1.6% above the settled ring.

The model bench used to scale all 32 bands by the settled-over-early ratio of the band nearest 600 MHz, which it
extrapolated from a 600 ns run. It gave -0.37% at typical (band 20) and -1.24% at slow (band 26) on the schematic, an
earlier version with 300 ns -0.22% and -1.20%. The ratio of one band was applied to bands far from it, and the band
table still read 0.42% (typical) to 0.61% (slow) off the settled transistor ring at the preset level.

## Cause

The settled state depends on the load only through the pass gate. The regulator's output resistance at DC is about
0.15 Ω (the regulator alone at code 20 at typical, VREG 778.3995 mV with a 1.00 mA ring load and 778.3934 mV with
1.04 mA), so its settled VREG hardly depends on the ring's current. Over the first tens of nanoseconds, though, the
regulator answers a change of load through its output and Miller capacitors, about 37 Ω for the 0.15 mA difference
between the held and the running ring, and that offset decays only with the regulator's slow loop.

## Fix

Each table run is followed by an operating point of the regulator alone at each of its codes, loaded by a DC current
equal to the ring's running current. That current is the pass device's current read over the table's VDD/2 window,
less the regulator's own share (found from a first operating point at 80% of the read current) and scaled to the
settled VREG as the cube of VREG. The solution gives the settled VREG, pass gate and feedback node of every code.
Every reading of the table is then moved from the VREG of its own window to its code's settled VREG along the ring's
VREG sensitivity, d ln f / d ln VREG, taken at the same level from the code's neighbours in the same table (3.8 at
code 0 to 2.2 at code 31 at typical). The move was -1.0% to -2.5% at typical. No source stands between the regulator
and the ring in the reading runs.

The regulator alone is solved with the default solver. With KLU it lost the bandgap's operating point at some codes
and went on from a wrong one (pass gate 654.6 mV at code 29 against 649.5 mV with the default solver).

Starting each reading run on the settled state (.ic on VREG, pass gate and feedback) was tried by hand at band 20 at
typical and held VREG within 0.25 mV of the solved 778.39 mV over 140 ns, with the ring at 588.6 MHz. It was not
kept, because the running current that sets the pass gate is known only after a run of the code, and a separate
start run of every code would cost about a quarter of the table again. The charge step starts on the solved state of
its code, and the model bench hands every code's solved state to the loop bench, whose oscillator starts from the
state of the loop's band.

## Settled truth

Each truth is a hand-run deck of regulator, extracted ring, buffers and phase loads with the corner header and
netlists of the model bench run named below. "From the solved state" starts the band with .ic on VREG, pass gate and
feedback at the solved values and holds it for 140 to 150 ns, and its frequency is moved to the solved VREG along the
ring's sensitivity. "Long run" holds the band for 600 ns from its ordinary operating point and reads the frequency at
the solved VREG from a straight line through the frequency and VREG of 50 ns windows from 100 ns on.

| Corner, band, VCTRL | From the solved state | Long run | Band table | Table against the solved state |
|---|---|---|---|---|
| typical, 20, 0.6 V | 588.35 MHz | 588.3 MHz | 588.44 MHz | +0.015% |
| slow, 24, 0.57 V | 587.01 MHz | 586.99 MHz | 587.39 MHz | +0.065% |
| slow, 8, 0.57 V | 249.53 MHz | | 249.40 MHz | -0.05% |

At slow the long run's VREG fell from 870.5 mV (20 to 40 ns) to 861.0 mV (580 to 600 ns) with a time constant near
400 ns, and the ring from 606.2 to 591.5 MHz, against the solved 858.08 mV. Three 20 ns marks at 200, 400 and 600 ns
extrapolate to 857.7 mV, which would put the ring at 586.5 MHz and the table 0.16% high. The reading was moved by
-3.1% on band 24 at slow (settle_vreg_shift_mv = -12.2), against -1.7% on band 20 at typical (-5.3 mV).

The band table figures come from `signoff sim signoff/pll.toml model --corner typical -j 1 --out
build/sim-model-typical` and `signoff sim signoff/pll.toml model --corner slow -j 1 --out build/sim-model-slow` on
commit 00c3dcd.
