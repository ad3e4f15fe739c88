# Preset release stopped on a time step too small at typical

The model bench's preset deck stopped in the CI run of commit c2fe40a at the typical corner: its release transient
(`tran 1e-10 2.2e-07 0 2e-11`) ended with a time step too small at exactly its stop time, 220 ns, on the node of the
supply source, so the model bench and with it the loop bench failed at typical. The same deck ran at slow and fast
in that run. The pump was the one with the reordered preset switch, and the deck had run at typical on the earlier
pump.

## Cause

The largest step (20 ps) divided both the print step (100 ps) and the stop time, and ngspice failed to land on the
last breakpoint for one combination of the circuit's own steps. The same deck, taken from the failed run's folder
and run by hand, finished with a largest step of 17 or 25 ps, or with the stop time moved to 221.3 ns.

## Fix

The release transient uses a largest step of 17 ps, which divides neither the print step nor the stop time. Run by
hand on the failed run's decks, it finished at typical, slow and fast. The kick is read 3 ns after the release, so
the finer step does not move it.
