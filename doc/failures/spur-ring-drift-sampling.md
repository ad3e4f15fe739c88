# Spur bench offset search with the running ring

The spur bench finds FB's offset from REF by a secant on VCTRL's drift a cycle, where the drift is the slope of
VCTRL sampled 1 ns before each REF edge. The first run of the bench with the running ring on VCTRL in place of the
capacitor (`make spur-ring CORNER=typical` at commit eaf2663, extracted ring, other blocks schematic, N = 12) read a
drift of -218.8 µV a cycle at the capacitor's offset of 39.2 ps and -183.6 µV a cycle at 44.2 ps. The capacitor-loaded
loop had read +0.54 µV a cycle at 39.2 ps, and its drift falls by about 1.3 µV a cycle for each picosecond of offset,
so the secant was sent to 70 ps. The run was stopped there.

The running ring kicks VCTRL by about 1 mV peak at eight times its own frequency (a line at 4.83 GHz with the ring at
604 MHz), and the ring is not locked to REF. A point sample therefore lands at a different place on the kick in every
cycle, and its scatter of about 1 mV swamped the drift. Means of VCTRL over whole REF cycles, read from the same two
records, were flat to a few µV.

The fix takes each sample of the ring-held loop as the mean of VCTRL over the ring's last whole cycle before the
sampling instant, the cycle timed from PH0's rising edges. The window removes the kick and its harmonics while the
sample keeps its place in the REF cycle. The next run (`make spur-ring CORNER=typical` at commit f2f2d00) read
+0.79 µV a cycle at the capacitor's offset, within the search's 1 µV, so the search ended after one run. The
capacitor-loaded search of the CI bench still takes point samples.
