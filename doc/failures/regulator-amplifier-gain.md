# Regulator error amplifier gain too low

The first error amplifier was a symmetrical OTA with plain unity mirrors of 1 um length. In `benches/regulator_static.sp` at the typical corner, VREG sat 7 mV above its target at code 0 and 15 mV below it at code 31. The pass device gate has to move about 0.3 V across the codes, and the NMOS output sink had a drain conductance near 3 uS, so the amplifier gain was only about 55. Making the mirrors 4 um long did not change this.

Cascodes were added on both output legs and on the left sink, biased from two replica stacks at a quarter of the leg current (a load replica under an n-cascode replica, and a p-mirror diode replica under a p-cascode replica), so that every sink and source sits near the drain voltage of its diode. The worst static error at the typical corner fell to about 2 mV.

A first try at the cascode bias used single diode-connected devices. That put the p mirror into triode and gave offsets of +45 mV at the slow corner in a hand run, which the replica stacks removed.
