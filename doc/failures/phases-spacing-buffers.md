# Phase spacing and duty cycle miss, set by the buffers

The phases bench (benches/phases.py) runs the regulator, the ring and eight schematic buffers with their phase loads. Each mismatch sample finds its own band and VCTRL and then measures over four cycles at 200 steps a cycle. The figures below come from `signoff sim signoff/pll.toml phases --corner CORNER --samples N`, first on the extracted ring (capacitance only, from `make layout`) and before that on the schematic ring with its estimated wire loads.

| Ring | Corner | Samples | spacing_error_ps at 600 MHz | duty_pct at 600 MHz | spacing_error_400_ps | duty_400_pct |
|---|---|---|---|---|---|---|
| extracted | slow | 20 | 8.5 to 42.8 | 47.4 to 53.7 | 14.9 to 61.0 | 47.0 to 53.3 |
| extracted | typical | 20 | 9.8 to 40.1 | 47.0 to 53.2 | 20.5 to 65.6 | 46.3 to 53.2 |
| extracted | fast | 20 | 12.4 to 39.5 | 46.8 to 53.2 | 18.5 to 64.7 | 46.2 to 53.2 |
| schematic | slow | 6 | 15.0 to 30.7 | 48.4 to 52.2 | 22.5 to 44.8 | 48.1 to 51.8 |
| schematic | typical | 2 | 14.8 to 26.6 | 48.0 to 51.2 | 26.7 to 46.3 | 47.4 to 51.0 |
| schematic | fast | 2 | 14.3 to 26.6 | 47.8 to 51.1 | 27.8 to 48.0 | 47.2 to 51.1 |

The limits are 7 ps at the slow corner and 48 to 52% at every corner. Every sample misses the spacing row. On the extracted ring, 9 of the 160 phase outputs miss the duty row at the slow corner, 5 of 160 at typical and 7 of 160 at fast.

The buffers cause it. The bench on the schematic ring with the buffers' MOSFETs held free of mismatch (two slow samples, mismatch left on in the ring and regulator) gave 3.3 to 4.6 ps at 600 MHz and 6.4 to 7.0 ps at 400 MHz, with duty cycles of 49.5 to 50.4%. That is close to the ring's share of 3 ps. The buffer's offset is recorded in buffer-offset-redesign.md, which also gives the best variant so far: 8.1 to 11.5 ps over four slow samples on the schematic ring, not committed because of its stopped-input fight.

This stays open until the buffer's offset is brought near 3 mV.
