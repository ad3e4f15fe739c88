# Regulator error amplifier gain too low

The first error amplifier was a symmetrical OTA with plain unity mirrors of 1 um length. In `benches/regulator_static.sp` at the typical corner, VREG sat 7 mV above its target at code 0 and 15 mV below it at code 31. The pass device gate has to move about 0.3 V across the codes, and the NMOS output sink had a drain conductance near 3 uS, so the amplifier gain was only about 55. Making the mirrors 4 um long did not change this.

Cascodes were added on both output legs and on the left sink. The n cascode is biased from a replica stack at a quarter of the leg current (a load replica under a cascode replica), so every sink sits near the drain voltage of its diode. The p mirror uses a wide-swing cascode, with the same cascode on the diode side, so both p devices keep equal drain voltages while the output can still rise to about 0.2 V below VDD. That headroom matters at code 0, where the pass gate must sit at 0.72 V (slow) to 0.85 V (fast).

Two intermediate bias schemes failed in hand runs at the slow and fast corners. Single diode-connected cascode biases put the p mirror into triode and gave offsets up to +45 mV. A p-cascode replica stack kept the mirrors matched but left the output cascode with under 50 mV of drain voltage at code 0, which again cut the gain.

With the final amplifier the worst static error in `benches/regulator_static.sp` is 0.71 mV (typical), 1.7 mV (slow) and 0.46 mV (fast).
