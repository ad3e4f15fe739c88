# Ring bench stalls in its operating point on the extracted ring

The ring bench (benches/ring_top.sp) holds the eight phase nodes at their running levels with .ic and let ngspice find the operating point around them. On the drawing with a VSS shield beside every phase track, the whole ring sign-off run (`signoff run signoff/ring.toml -j 2`) gave 917.4 MHz at the slow corner, but at the typical and fast corners dynamic gmin stepping, true gmin stepping (singular matrix at xbuffer0.stageb) and source stepping all failed. The transient operating point that ngspice falls back on had not ended when the bench's 20 minute limit stopped both runs, so the spec check reported no value at those corners. The previous drawing had passed the same deck at every corner, with gmin stepping failing only at typical before source stepping recovered, so the stall depends on small changes of the extracted netlist and not on the design.

The bench now starts the transient from the held levels without an operating point (uic). Every other node starts at 0 V and the supplies come up through their sources in the first steps, which the 100 ns before the measured window absorbs. The figures of the ring bench after the change are in the README's ring table.
