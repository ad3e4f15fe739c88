# Band table finds no operating point at the fast process, 1.14 V and 125 °C

`make drift` on the connected reference (commit d36a87f) stopped at its second point: the drift bench's band table
deck (regulator, bandgap, extracted ring, buffers and phase loads, `signoff sim runs/long.toml drift --corner fast
--at temp=125 --at vdd=1.14`) found no operating point at codes 1, 8 and 16 ("Transient op failed, timestep too
small; trouble with xbandgap.xq1"), so the bench exited non-zero. The first point (fast, -40 °C, 1.26 V) converged at
every code.

The bandgap alone solves at once at that corner (source gates 0.593 V, base-emitter node 0.558 V, output 0.600 V,
hand run of circuits/bandgap.sp with a string and a pump resistor, kept under build/ only), and at ss -40 °C 1.14 V,
tt 27 °C 1.2 V, ff -40 °C 1.26 V, ss 125 °C 1.14 V and ff 125 °C 1.26 V. The stop comes from solving the whole
deck's operating point from nothing at each code, where the bandgap has a second, zero-current solution.

Fix: every deck that places the bandgap through strobe/decks.py now starts its operating point from the running
bandgap's values with a .nodeset on eight of its nodes (source gates and amplifier diode at VDD - 0.6 V, base-emitter
nodes at 0.68 and 0.70 V, the large emitter at 0.63 V, tail 0.24 V, tail bias 0.35 V, output 0.6 V), the same values
at every corner. The same band table deck with these start values, run by hand at the same corner, solved all 32
codes. A first try with four of them (gates, base-emitter nodes, output) still left codes 7, 16 and 21 without a
solution. The
plain decks under benches/ that place the bandgap by hand were not changed; regulator_static still stops at some
codes at 125 °C (doc/failures/regulator_static-operating-point-125c.md).
