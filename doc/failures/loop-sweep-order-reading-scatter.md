# Lock time at typical moved with the sweep order

When the oscillator run's two lock visits were moved ahead of the capacitance visit, the loop bench at typical
(`signoff sim signoff/pll.toml loop --corner typical -j 1` on 88381ec, extracted ring) gave lock_us 1.32 µs against
0.96 µs in the CI run of 2e6f2dd, Kvco -223.9 MHz/V against -247.4 and the crossover 1.473 MHz against 1.613. The CI
run of 83ff2ea gave the same figures. At fast Kvco moved from -225.8 to -232.6 MHz/V and c_vctrl from 111.9 to
127.3 fF, and at slow, where the capacitance level is one of the lock pair and the deck is unchanged, nothing moved.

## Cause

No limit and no circuit changed. Every tuning point moved by up to 0.05%, inside the 0.01 to 0.09% by which the two
halves of a single visit's reading differ, because each visit now falls at another time of the ring's slow wander.
Read across the 20 mV lock pair, that scatter moves the gain by 3 to 10%, and the settling run's fitted oscillator
moves with it. The settling deck differed from the earlier one only in the tuning curve and the VCTRL capacitance,
so a 0.05% scatter of the tuning points is enough to move lock_us at typical by 0.36 µs. The capacitance reading
spreads by 12 to 15% over its 10 to 30 ns windows in either order.

## What it means

lock_us keeps a wide margin (1.32 against 5 µs), and model_agreement improved at typical and slow (7.21% and 0.76%)
and moved to 9.90% at fast. The gain read across a 20 mV pair is the weak point: a longer hold of each lock visit,
or a gain fitted over more levels, would read it more steadily. Neither is built.
