# Regulator static bench lost the operating point at the slow corner

`signoff sim runs/long.toml regulator_static --corner slow -j 1` on commit 972b504 stopped at code 31 with "Transient
op failed, timestep too small", so the bench failed and printed no VREG for the top code at 1.14 V. The same bench on
the attempts of doc/failures/regulator-rejection-integrator.md and regulator-rejection-cascode-compensation.md lost
other single codes (12, 16 and 30, then 0), although nothing in those changes moves the DC solution. Raising the
iteration limits (itl1 = 500, itl6 = 200, as the noise and rejection benches do) did not help.

The deck set `option klu` in its control block. With the default solver the same run converges at every code, and code
31 gives VREG 10.15 mV above its target of 0.990 V, within half a code step (10.8 mV). The bench now uses the default
solver (commit 89c59bb). The runs with the default solver were made with `signoff sim runs/long.toml regulator_static
--corner C -j 1`, schematic, and doc/runs/regulator.md gives their figures.
