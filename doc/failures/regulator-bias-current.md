# Regulator and bandgap supply current

benches/regulator_static.sp prints the supply current of the regulator and the bandgap less the ring load's. On the
circuits of commit a8e4e6a (`signoff sim runs/long.toml regulator_static --corner typical -j 1`, schematic) it is
422.7 µA at code 16, and 369.3 to 489.0 µA at code 16 over the slow and fast corners and the crossings
(doc/runs/regulator.md, doc/runs/crossings.md). Of the typical figure, 288 µA is the 2.5 kΩ minimum load on VREG,
which the pass device carries as load (204 µA at code 0 to 398 µA at code 31), 62.7 µA is the bandgap with both
outputs loaded (its own bench at commit 972b504, not run again), and about 72 µA is the error amplifier, its bias and
the string.

The open list used to hold this current against a target of tens of µA. No limit of the specification and no budget
of the plan sets that target. The specification's power row allows 20 mW at typical, and the architecture's Budgets
section gives 3.50 mW measured, with the amplifier's bias named as a lever for the VREG noise because the power budget
has room. At 1.2 V the regulator and bandgap take 0.51 mW at code 16.

Each part of the current does a job. A lower amplifier bias raises the VREG noise, which is the largest term of the
jitter estimate, and a lighter minimum load brings back the error at code 0 at the fast-hot-low crossing
(doc/failures/regulator-fast-hot-low-code0.md). The current therefore stays, and the power row judges it with the rest
of the PLL.
