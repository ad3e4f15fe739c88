# Ring tuning bench without an operating point at its first point, extracted ring at -40 °C

`signoff sim runs/long.toml ring_tune --corner typical --at temp=-40 -j 1` on commit 972b504 (extracted ring,
capacitance only) exits non-zero. Its first point, VREG 0.5 V and VCTRL 0.3 V, ends with "Transient op failed,
timestep too small", every node of the ring at NaN, and freq_mhz = 0 for that point. The next 53 points, including
VREG 0.5 V at VCTRL 0.4 to 0.9 V, run from the same deck and give a frequency. The run at 125 °C gives every point.

The deck sets the phase nodes with .ic and lets ngspice find the operating point around them. The ring bench met the
same stall on the extracted ring and now starts its transient without an operating point
(doc/failures/ring-bench-operating-point.md). benches/ring_tune.sp was not changed here, because the point lies
outside the bands that the PLL uses (code 0 is 0.508 V) and the temperature figures of doc/runs/reference.md use
VCTRL = 0.6 V alone.
