# Band steps wait for the string's input filter

`signoff sim runs/long.toml regulator_settle --corner slow -j 1 --out build/settle-slow` on the circuits of commit
a8e4e6a (schematic) settles the full step up in 8.64 µs, the full step down in 6.65 µs and the slowest step of 8
codes, 16 to 24, in 6.47 µs. Commit 972b504 gave 4.56, 2.90 and 3.00 µs, and the logic waits 5 µs after each band
step of its search before it counts.

| Deck at the slow corner | Full step up | Full step down | Slowest step of 8 codes |
|---|---|---|---|
| a8e4e6a as it is | 8.64 µs | 6.65 µs | 6.47 µs |
| Without the minimum load XRMIN | 8.64 µs | 6.66 µs | 6.47 µs |
| Without XRMIN and the string's input filter | 4.65 µs | 2.90 µs | 3.01 µs |

The last two rows are hand runs of the bench's own deck with the named devices taken out of the netlist, kept under
build/ only. The minimum load does not change the settling. The string's input filter of commit e91a4e8, six 8.4 pF
units on IREF behind 16 kΩ, gives the whole change. Its comment says that band steps do not wait for it, because the
string current does not change with the code. The charge that the tap filter and the tap tree take at each step comes
through the string from the 50 pF on IREF, though, and IREF then recovers with the filter's 2.8 µs time constant. In
the same hand deck IREF falls from 0.698 V to 0.693 V within 1 µs of the step from code 16 to 24 and is still 1.5 mV
low 5 µs after it.

The same hand deck reads VREG 5 µs after each step. It is still 1.9 mV under its final value after the step from 16 to
24 (0.10 of a code step), 1.1 mV under after 8 to 16 and 1.2 mV over after 24 to 16. The full steps leave 9.3 mV up
and 2.1 mV down, but the search makes neither. Its first step goes from code 31 down to 16, which the bench does not
make, and its later steps are 8 codes or fewer. A tenth of a code step moves the ring by about 0.3%, under the 0.8% of
one count in 128, so the search most likely still picks its band. The margin is small, and the band search was not run
on this regulator.

The fix belongs to the filter or to the wait. A device between the filter and the string top that carries the
bandgap's current but not the tap's charge would keep the filtering, a shorter time constant gives back part of the
noise that the filter removed (doc/failures/reference-string-noise.md), and a band wait of about 8 µs in the logic
covers the recovery as it is. None was tried here. Settling at typical, fast and slow-cold was not run again.

## Fix

The logic now waits 400 reference cycles (8 µs) after each band step of its search, against 250 (5 µs) before, which
covers the 6.47 µs of the slowest step with 1.5 µs to spare. The filter stays as it is, because it takes the VREG
noise at the slow corner from 53.5 to 16.1 nV/√Hz at code 16. The search's first step, from the start's code 31 down
to 16, was not run on its own, and the full step down from 31 to 0, 6.65 µs, bounds it. The calibration takes 5 to 6
trials of 150 cycles more, 15 to 18 µs in all. The logic bench (`signoff sim signoff/pll.toml logic`) passes its 20
cases on the new wait. The band search was not run on the transistor regulator.
