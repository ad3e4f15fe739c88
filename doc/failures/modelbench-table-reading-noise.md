# Band table points read a few tenths of a percent apart from run to run

The band table reads one period of PH0 at each VCTRL level, two cycles after each code starts from its operating
point and half a cycle after each VCTRL step. Across the 32 codes the frequencies at one level should form a smooth
curve, since the codes step VREG geometrically. The rms second difference of the logarithm across codes, which is
zero for a smooth curve, was 0.23 to 0.73% per level in the five-level table of the typical loop bench run on the
old bench code, and 0.32 to 0.67% per level in the three-level table of the new run (`signoff sim -j 1
signoff/pll.toml loop --corner typical`, schematic). A single period from a run that holds VCTRL still wanders by
only about 0.05% from cycle to cycle after the second cycle (code 14 at 0.6 V, typical, hand-run deck on the same
headers). So most of the spread comes from reading within a few cycles of a start or a VCTRL step, where the phase
of the step within the ring's cycle differs from code to code.

The spread reaches the model's figures in two ways. The lock point's Kvco comes from a 0.15 V segment, so 0.5% on
each end moves it by about 12%. The gain count compares the 3/8 and 5/8 levels, so the model's count difference moves
by about 6% and the pump code moves by one where the count lies near a rounding step. Moving the model's table from
five levels to three changed which period each level reads and so drew the spread afresh. At the typical corner the
pump codes at N = 8, 11 and 12 moved by one, and the crossover at N = 9 moved from 2.09 to 1.41 MHz with the same
band and code. That lock voltage lies at 0.586 to 0.601 V, on the kink of the piecewise-linear curve at VDD/2, where
the two segments' slopes are -239 and -163 MHz/V. At N = 12 the new table reads band 19 at 3/8 of VDD 1% above the
loop bench's settled tuning curve, which would give pump code 6, while the table gives code 5. Every row of the model
bench stays met at the typical and slow corners on the schematic.

The case stays open. Reading each level over two periods, after a longer settle, would cut the spread, but it costs
more than the five-level table did. Starting core B 45° after core A, instead of in phase, would shorten the start
transient of every deck. Neither is tried yet.

The band table now runs as four runs of eight codes side by side, and each run after the first starts from one
warm-up code. Codes 0 to 7 read exactly as they did in the single session. Codes 8 to 31 are read on a time grid
that differs by a few tenths of a percent, so their points are drawn afresh from the same spread. At typical 39 of
their 120 points moved by more than 0.1%, by 0.15% rms and 0.58% at most, and the table is no rougher than before
(rms second difference 0.24 to 0.42% per level, against 0.25 to 0.32%). The range figures moved as follows (range
bench, extracted ring, commit f03c305 against the CI run of 52324dd).

| Figure | typical | slow | fast |
|---|---|---|---|
| low_mhz | 0 | 0 | 0 |
| high_mhz | +0.007% | -0.001% | +0.040% |
| overlap_pct | +0.39% | -0.50% | -1.01% |
| band low, high and mid, largest move | 0.58% | 0.37% | 0.91% |
| Kvco of a band, largest move | 1.7% | 1.4% | 1.3% |
| c_vctrl | -2.9% | -8.1% | +1.5% |

The VCTRL charge step is the most sensitive. Its windows are whole periods of the band table's middle-level
frequency, and the charge before the step, which should cancel, is 0.1 to 0.6 fC against a step of about 5 fC. Run
by hand on code 20 at typical, the charge deck gives 122.3 fF with the single session's 599.339 MHz, exactly the
single session's figure, and 120.6 fF with 598.052 MHz. The four runs read 598.051 MHz and give 118.7 fF, so a
change of 1.5 parts per million in the period moves c_vctrl by 1.6%.
