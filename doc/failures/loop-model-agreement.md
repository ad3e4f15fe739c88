# Model misses the transistor step response by 25% at typical

The loop bench compares the model's step response with the ten transistor cycles from the same start (band 20,
ICP code 5, preset level 0.6018 V, 2 ns step). At the typical corner model_error_pct is 25.3% against the
specification's 20%. The largest difference is 514 ps at the fourth reference edge.

| Reference edge | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|
| Transistor run (ps) | 2035 | 1366 | 695 | 133 | -358 | -1121 | -1649 | -1980 |
| Model (ps) | 2000 | 1052 | 246 | -381 | -873 | -1615 | -2107 | -2398 |

## Cause

The model's ring runs away from the transistor ring faster, for two reasons.

1. The band table of the model bench reads each code a few ring cycles after its operating point, while VREG still
   stands above its running value. The model reads band 20 at 615.6 MHz at the preset level, where the settled
   transistor ring runs at 613.05 MHz (0.42% slower). The cause is the one in the note on the regulator start.
2. The model interpolates linearly between three VCTRL levels (0.3, 0.6 and 0.9 V). Below 0.6 V its gain is
   -318 MHz/V, against -256 MHz/V in the settled curve between 0.55 and 0.60 V, so the first UP pulses correct
   too much.

A third, smaller part is a VCTRL kick at the release that the model does not have. When EN_CP rises and PRESET falls
together, VCTRL rises by 44 mV within 3 ns and is still 18 mV up at the first reference edge. It adds 35 ps to the
initial error at typical and 137 ps at slow.

## Attempts

Each attempt reran the model's step response on the parameter set that the model bench measured in the same loop
bench run (typical corner, model parameters from the schematic), with only band 20 changed.

| Attempt | Band 20 in the parameter set | model_error_pct |
|---|---|---|
| 1 | As measured by the model bench | 25.3% |
| 2 | The loop bench's settled tuning curve at the model's three levels (708.2, 613.5, 556.2 MHz) | 16.3% |
| 3 | All nine settled tuning points as the level set, other bands interpolated onto it | 10.7% |

The row stays open until the model bench measures a settled band table with closer VCTRL levels near mid-window.
The bench prints the figure from the model bench's own parameter set, never from an edited one.
