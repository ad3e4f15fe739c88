# Divider miscounts at 1.2 GHz, slow corner

The first margin bench drove CLK from a kit buf_2 and tried N = 8 and N = 15 only. At the slow corner it counted right at 900, 1000 and 1100 MHz, while at 1200 MHz FB never rose with N = 8 and N = 15 counted 14. At 1400 MHz both counts were right again, so the limit is not a clean frequency boundary.

`benches/divider_margin.sp` now drives CLK from a phase buffer with the phase load on PH0 (a buf_8 input and 50 fF), as in the PLL, and tries N = 8 to 12. At the slow corner N = 8, 9, 11 and 12 count right up to 1100 MHz. At 1200 MHz N = 8, 9 and 12 give fewer than three FB edges and N = 11 counts 10. N = 10 counts right up to 1500 MHz. At the typical and fast corners every N counts right up to 1600 MHz, the top of the sweep.

The limit moves with the modulus pattern and not with N, and it lies in the modulus path of the first cell. MODIN of the first cell is the second cell's MODOUT, which changes one latch delay after q1 rises. It then passes the AND gate and must reach the first cell's modulus latch before the next CLK rising edge, so two latch delays and a gate must fit in one CLK period. A probe run of the same deck at 1200 MHz and N = 8 (slow corner, internal nodes of the first two cells saved) shows q1 rising 330 ps after the internal clock, the second cell's MODOUT 307 ps later and the AND output 111 ps after that. The AND output then arrives only 85 ps before the modulus latch closes, which is too late, and the latch caught the next, shorter pulse only partly and let it decay, so no FB edge came. The q1 latch is slow because it drives the four latch gates of the second cell as well as two gates of its own.

The divider does not have to run there. `benches/divider_need.sp` finds the band that the search chooses for N = 12 and runs the ring, with its buffers and the divider on PH0, at VCTRL = 0 V. At the slow corner the ring then reaches 939 MHz on band 26, and the divider counts 12 and 8 from the ring's own PH0. The divider's 1100 MHz leaves 17% above that, so no change was made. A faster first cell is the fix if the extracted divider or ring moves these figures closer. You can find the figures of every corner in doc/runs/divider.md.
