# Closing after a 30 ns pre-roll

The closing control of the loop bench's closed runs stops the transient at the end of the pre-roll, reads the FB
period there and places the first reference edge 2 ns ahead of the next FB edge. Up to 2e6f2dd it took that period
from the last two FB edges of the pre-roll. FB first rises about 16 ns after EN_DIV, which the deck releases at 5 ns,
so in the loop benches of the CI run of 2e6f2dd FB rose at 20.9 to 21.3 ns and at 40.9 to 41.3 ns in the transistor
runs, and at 20.1 to 21.0 ns and 39.5 to 41.2 ns in the settling runs, over the three corners.

## Cause

The pre-roll was cut from 50 to 30 ns, because the ring settles within 10 ns of its start. A 30 ns pre-roll holds
only the first FB edge, so the search for the edge before it finds nothing and the closing fails with an undefined
`fb_b` at every corner.

## Fix

A pre-roll that holds a single FB edge takes the FB period as 12 times the ring period, read on PH0 over ten cycles
from 10 ns. The divider counts exactly 12 ring cycles a period, so the two readings agree. The fast transistor run
of `signoff sim signoff/pll.toml loop --corner fast -j 1` on 88381ec read 19.9946 ns this way, against 19.9936 ns
from the two FB edges on 2e6f2dd (extracted ring). The first reference edge now comes at 58.9 ns in place of 78.9
ns, and the run is 268 ns long in place of 288 ns.

The settling run's ring is a behavioural oscillator on a digital node, which the closing control cannot read. It
keeps its 50 ns pre-roll and the period from two FB edges, and its closing is unchanged (79.47 ns at fast on both
commits).
