# Settling run stopped on its time step at the fast corner

The settling run of the loop bench (PFD, pump and filter on transistors, the fitted oscillator and divider) ran with a
200 ps ceiling on its time step. In the CI run of `signoff run signoff/pll.toml` at the fast corner (band 12, pump
code 6, preset 0.632 V, schematic) ngspice stopped 10 ns after the first reference edge with "Timestep too small"
at the pump's I0 input, so the bench gave no lock figure there. The same deck stopped at the same point when it was
run again alone.

Three changes each let it pass the point: gear integration, looser gmin and abstol, and a 100 ps ceiling. The bench
keeps trap integration and the kit's tolerances and uses the 100 ps ceiling. The whole 4.6 µs settling run at the
fast corner then took 5.2 CPU minutes and settled in 0.60 µs, with a final error of 35 ps (the deck of that CI run
with only the ceiling changed, schematic).
