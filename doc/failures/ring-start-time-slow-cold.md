# Start time over 3 us at the slow-cold crossing

benches/ring_start.sp enables the regulator at code 31 from rest, with every ring node at 0 V, VCTRL held at VDD/2 and seeded noise of about 0.5 mV on one node of each core. At the slow-cold crossing (ss, -40 °C, 1.14 V, schematic, `signoff sim runs/long.toml ring_start --corner slow --at temp=-40 --at modes=0`) the ring stays in its 45 degree mode from 2.10 us after the enable, VREG comes within 5 mV of its final 1.005 V at 3.20 us, and within 1 mV at 3.44 us. The start time, the later of the first two, is 3.20 us. The run costs 38 CPU minutes.

The logic waited 150 reference cycles (3 us) before it ran the divider, which is shorter than this. VREG settling, set by the regulator's reference filter, is the longer of the two, and the 1 mV figure lands close to the end of the 3.5 us run, so the final value that it is judged against may still be creeping. The logic now waits 250 cycles (5 us), about 1.8 us over the slow-cold figure. The typical, slow and fast corners were not run with the regulator start, because each run takes over half a CPU hour, so the worst case over corners is not known yet.
