# Regulator bottom tap under 0.5 V

The ring and the phase buffers are designed to work from VREG = 0.5 V upwards. The first string put code 0 at 0.4329 of VDD, which is 0.4935 V at 1.14 V before the contact heads of the string move it. At the slow corner (ss, 1.14 V, 125 °C) the regulator gave 0.494 V at code 0, so the lowest band ran the ring below its design floor.

The bottom resistor is now longer and the 31 step segments are shorter, while the total length of the string and the top tap stay as they were. Code 0 sits at 0.446 of VDD and each code is 2.18% above the one below it. The string current, the noise of the divided reference and code 31 (0.8703 of VDD, 0.8693 before) do not change.

You can check the result with `signoff sim runs/long.toml regulator_static --corner slow`. The schematic gives the VREG of code 0 and code 31 in the table below.

| Corner | VREG at code 0 | VREG at code 31 |
|---|---|---|
| typical (tt, 1.2 V, 27 °C) | 0.532 V | 1.044 V |
| slow (ss, 1.14 V, 125 °C) | 0.507 V | 0.992 V |
| fast (ff, 1.26 V, -40 °C) | 0.558 V | 1.097 V |
| slow and cold crossing (ss, 1.14 V, -40 °C) | 0.505 V | 0.992 V |

The slow and cold crossing was run with `signoff sim runs/long.toml regulator_static --corner slow --at temp=-40`.
