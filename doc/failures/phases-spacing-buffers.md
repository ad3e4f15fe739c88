# Phase spacing misses on the schematic, set by the buffers

The phases bench (benches/phases.py) runs the regulator, the ring and eight buffers with their phase loads. Each mismatch sample finds its own band and VCTRL and then measures over four cycles at 200 steps a cycle. On the schematic ring with its estimated wire loads it gave these figures.

| Corner | Samples | spacing_error_ps at 600 MHz | duty_pct at 600 MHz | spacing_error_400_ps | duty_400_pct |
|---|---|---|---|---|---|
| slow | 6 | 15.0 to 30.7 | 48.4 to 52.2 | 22.5 to 44.8 | 48.1 to 51.8 |
| typical | 2 | 14.8 to 26.6 | 48.0 to 51.2 | 26.7 to 46.3 | 47.4 to 51.0 |
| fast | 2 | 14.3 to 26.6 | 47.8 to 51.1 | 27.8 to 48.0 | 47.2 to 51.1 |

The limits are 7 ps at the slow corner and 48 to 52% at every corner. Every sample misses the spacing row. Two phases of one slow sample (52.2%) and one phase at typical (48.0%) and at fast (47.8%) miss the duty row.

The buffers cause it. The same bench with the buffers' MOSFETs held free of mismatch (two slow samples, mismatch left on in the ring and regulator) gave 3.3 to 4.6 ps at 600 MHz and 6.4 to 7.0 ps at 400 MHz, with duty cycles of 49.5 to 50.4%. That is close to the ring's share of 3 ps. The buffer's offset is recorded in buffer-offset-redesign.md, which also gives the best variant so far: 8.1 to 11.5 ps over four slow samples, which is not committed because of its stopped-input fight.

This stays open. The row is judged on the extracted ring, which is not drawn yet, so these figures only show that the buffer must change before that run can pass.
