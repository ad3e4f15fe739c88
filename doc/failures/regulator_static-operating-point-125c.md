# Regulator static bench stops on its operating point at 125 °C with the bandgap

With the bandgap in the deck, benches/regulator_static.sp finds no operating point at some codes at 125 °C. At the
slow corner (ss, 1.14 V, 125 °C, `signoff sim runs/long.toml regulator_static --corner slow -j 1`, commit 972b504,
schematic) codes 0 to 30 converge and code 31 ends with "Transient op failed, timestep too small", so the bench exits
non-zero. At the typical process at 125 °C (`--corner typical --at temp=125`) codes 12, 20, 21 and 31 and the 1.2 V
point of the supply sweep stop in the same way. Before the connection (commit 2d0cd3f) the bench converged at every
code at the slow corner. The logs show singular-matrix warnings in the tap tree and the bandgap's XR1 beyond its
vmax while ngspice steps gmin.

The circuit holds these codes. A hand run of the bench's own deck at the slow corner (kept under build/ only) starts
from the converged operating point of code 30 and steps B0 to code 31 in a transient. VREG settles at 1.0016 V, 10.3
mV over its 0.9913 V target, with the pass gate at 0.454 V and the string's top at 0.502 V, both well inside their
ranges.

The stop comes from solving each code's operating point from nothing, with the bandgap's start-up and the regulator's
loop in one deck. The fix belongs in benches/regulator_static.sp, which the regulator's redesign is changing: step
from code to code in a transient, or carry each code's solution into the next one with .nodeset. It was not changed
here.
