# Model phase step misses the transistor run by 25%

The loop bench's typical run closed the whole transistor loop for ten reference cycles from the preset level
(0.6018 V) with FB 2 ns late, on band 20 with ICP code 5. The model's step_response from the same start, on the
parameter set that the model bench wrote in that run, falls faster in the first cycles. The largest difference over
the ten cycles is 515 ps, 25.3% of the step, against the specification's 20%.

| Reference edge | 0 | 1 | 2 | 3 | 5 | 9 |
|---|---|---|---|---|---|---|
| Transistor run (ps) | 2035 | 1366 | 695 | 133 | -774 | -1839 |
| Model, three-level band table (ps) | 1998 | 1048 | 242 | -382 | -1285 | -2294 |
| Model, band 20 from the loop bench's nine settled tuning points (ps) | 1998 | 1193 | 490 | -85 | -933 | -1855 |
| Model, five-level band table scaled to the settled regulator (ps) | 1998 | 1094 | 326 | -267 | -1105 | -2024 |

The band table caused most of the miss. It was read before the regulator had settled, so band 20 ran at 615.6 MHz at
the preset level instead of 613.0 MHz, and its three levels 0.3 V apart put a kink at 0.6 V, just where the first UP
pulse drives VCTRL. With the settled nine-point curve and nothing else changed, the largest difference is 218 ps
(10.7%). The pump, PFD and filter parts of the model are therefore left as they are.

The committed typical set now has a five-level band table scaled to the settled regulator (model bench, typical
corner). Against the same transistor errors it gives at most 400 ps, 19.7%, just inside the limit, and it still reads
band 20 at 614.3 MHz at the preset level. The comparison stays open until the loop bench prints model_error_pct
from a transistor run and a model run on one parameter set. The figures come from the model (Icarus) and from the schematic (the loop bench's transistor run at
the typical corner).
