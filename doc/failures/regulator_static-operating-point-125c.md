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

## Fix

Commit a8e4e6a gives benches/regulator_static.sp a .nodeset that starts the bandgap on its running side, with the
values that strobe/decks.py uses in the decks it builds. Each code's operating point still comes from `op`, but the
bandgap no longer falls into its zero-current solution on the way. On the circuits of a8e4e6a every run below
converges at all 32 codes and at the three supply points of code 16, and none prints "timestep too small" (schematic).

| Command | Codes | Largest share of a code step | VREG at code 31 |
|---|---|---|---|
| `signoff sim runs/long.toml regulator_static --corner slow -j 1 --out build/static-slow` | 32 | 0.45, at code 0 | 0.9965 V |
| `signoff sim runs/long.toml regulator_static --corner typical -j 1 --out build/static-typical` | 32 | 0.22, at code 31 | 0.9866 V |
| `signoff sim runs/long.toml regulator_static --corner fast -j 1 --out build/static-fast` | 32 | 0.47, at code 0 | 0.9833 V |
| `signoff sim runs/long.toml regulator_static --corner typical --at temp=125 -j 1 --out build/static-typical-125` | 32 | 0.28, at code 0 | 0.9925 V |

Code 31 at the slow corner now settles at 0.9965 V, 5.2 mV over its target, where the hand-run transient found 1.0016
V on the regulator of 972b504, before the minimum load. The five crossing runs of the same commit converge at every
code as well (doc/runs/crossings.md). The run at 125 °C at the typical process prints one singular-matrix warning
while ngspice steps gmin and then converges.
