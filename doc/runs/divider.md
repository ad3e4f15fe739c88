# Divider speed against the ring

These figures were written by `signoff sim runs/long.toml divider_need --corner CORNER -j 1` and `signoff sim runs/long.toml divider_margin --corner CORNER -j 1`, the commands behind `make block BENCH=divider_need CORNER=CORNER` and `make block BENCH=divider_margin CORNER=CORNER`. Every figure comes from the schematic with its estimated wire loads.

`divider_need` searches the band for N = 12 at VCTRL = VDD/2 as the calibration does, and then runs the ring on the chosen band at VCTRL = 3/8 VDD (the gain preset) and at 0 V (an acquisition with VCTRL at ground). The regulator, the eight phase buffers, the phase loads, the dummy divider inputs and the divider on PH0 are all transistors, and the divider counts from the ring's own PH0. The need is the highest frequency of the search trials and of the two runs.

`divider_margin` drives CLK from a phase buffer fed by 0.78 VDD sines through 2 kΩ, with the phase load on PH0 and the PFD flop on FB. It steps the clock by 200 MHz from 800 MHz, tries 100 MHz below the first failure, and gives the last frequency of an unbroken run of right counts.

| Corner | Band for N = 12 | Highest search trial | VCTRL at 3/8 VDD | VCTRL at 0 V | FB period at 0 V, N = 12 and 8 |
|---|---|---|---|---|---|
| typical | 19 | 782 MHz | 647 MHz | 964 MHz | 12.025 and 8.012 cycles |
| slow | 26 | 671 MHz | 664 MHz | 939 MHz | 12.021 and 8.010 cycles |
| fast | 12 | 741 MHz | 625 MHz | 963 MHz | 12.035 and 8.016 cycles |

The FB periods are read against the mean PH0 period of the whole run, so the ring's slow settling after its start moves them by a few hundredths of a cycle. A lost or added clock moves them by a whole cycle.

| Corner | Highest right count, N = 8, 9, 10, 11, 12 | First failure | Need | Margin | CPU, need and margin |
|---|---|---|---|---|---|
| typical | 1600 MHz for every N (top of the sweep) | none | 964 MHz | at least 1.66 | 608 s and 460 s |
| slow | 1100, 1100, 1500, 1100, 1100 MHz | 1200 MHz (1600 MHz for N = 10) | 939 MHz | 1.17 | 491 s and 439 s |
| fast | 1600 MHz for every N (top of the sweep) | none | 963 MHz | at least 1.66 | 848 s and 502 s |

The divider is held off (EN_DIV low) while the ring runs at the top code during start-up, so it never sees the top band, which runs near 1.8 GHz at the fast corner.
