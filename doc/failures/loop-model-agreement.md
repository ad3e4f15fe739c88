# Model missed the transistor step response at typical, and still misses at slow

The loop bench compares the model's step response with the ten transistor cycles from the same start (preset
level, 2 ns step, band and ICP code from the model bench). The figures below come from the loop bench on the
schematic and from the model with the parameter set that the model bench measured in the same run. The first
model bench read a three-level band table. The later one reads five levels and scales its table by a
settled-over-early ratio taken on one band.

| Corner | Model bench | Band, ICP code, preset level | model_error_pct | Largest difference |
|---|---|---|---|---|
| typical | three levels | 20, 5, 0.6018 V | 25.3% | 514 ps at reference edge 3 (edge 0 is the first) |
| typical | five levels, scaled | 20, 5, 0.6018 V | 16.1% | 328 ps at reference edge 3 |
| slow | five levels, scaled | 26, 5, 0.5721 V | 39.6% | 844 ps at reference edge 8 |

At typical, with the three-level table, the errors ran as follows.

| Reference edge | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|
| Transistor run (ps) | 2035 | 1366 | 695 | 133 | -358 | -1121 | -1649 | -1980 |
| Model (ps) | 2000 | 1052 | 246 | -381 | -873 | -1615 | -2107 | -2398 |

## Cause

The model's error fell faster than the transistor's, for two reasons.

1. The band table of the model bench reads each code a few ring cycles after its operating point, while VREG still
   stands above its running value. At typical the model reads band 20 at 615.6 MHz at the preset level, where the
   settled transistor ring runs at 613.05 MHz (0.42% slower). At slow the model bench scales its table by a
   settled-over-early ratio taken on one band, and still reads band 26 at 594.7 MHz at 0.57 V against 591.1 MHz
   settled (0.61% faster). The cause is the one in the note on the regulator start.
2. In the typical run the model interpolates linearly between three VCTRL levels (0.3, 0.6 and 0.9 V). Below
   0.6 V its gain is -318 MHz/V, against -256 MHz/V in the settled curve between 0.55 and 0.60 V, so the first UP
   pulses correct too much.

A third part is a VCTRL kick at the release that the model does not have. When EN_CP rises and PRESET falls
together, VCTRL rises by 44 mV within 3 ns and is still 18 mV up at the first reference edge. It adds 35 ps to the
initial error at typical and 131 ps at slow, and it slows the ring during the first cycle. The transistor ring's
first correction, judged against its free drift at the preset level, is -243 ps at typical and -233 ps at slow,
while the model with the settled curve gives -379 ps and -397 ps.

## Attempts

Each attempt reran the model's step response on the parameter set that the model bench measured in the same loop
bench run, with only the chosen band changed. The typical run had the model bench's three-level table, the slow run
its five-level table with the settled-over-early scaling.

| Attempt | Chosen band in the parameter set | typical | slow |
|---|---|---|---|
| 1 | As measured by the model bench | 25.3% | 39.6% |
| 2 | The loop bench's settled tuning curve at the model's own levels | 16.3% | 19.6% |
| 3 | All nine settled tuning points as the level set, other bands interpolated onto it | 10.7% | 17.3% |

The typical row is met with the five-level scaled table. The slow row stays open. It needs a band table measured
on a settled regulator at every band and the release kick either removed from the pump or carried by the model.
A deck of PFD, pump and filter alone at typical puts most of the kick on the opening of the preset switch
(PUMP +65 mV within 1 ns with the pump still disabled), not on the enable. The bench prints the figure from the model bench's own parameter
set, never from an edited one.

After the regulator's bottom tap was raised, the CI run of `signoff run signoff/pll.toml` on the merged tree chose
band 19 with pump code 6 at typical and band 26 with code 5 at slow, and gave 24.1% at typical and 33.7% at slow
(loop bench, schematic, and the model on that run's own parameters). The row is missed at typical as well, so it
stays open at both corners with the causes above.

