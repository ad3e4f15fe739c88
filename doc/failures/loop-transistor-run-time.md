# Whole transistor loop too slow for CI

The first loop bench closed the whole transistor loop at N = 12 for 4.5 us after closing. A 30 ns transient of the
whole PLL with its phase loads took 55 s of CPU at the typical corner, with KLU: about 30 minutes for each simulated
microsecond, ten times the figure in the plan. The rusage report put 93% of the time in device loading, so the cost
follows the number of PSP instances (about 1,000) and the number of time points (about 35 a ns, set by the eight
buffer edges in each cycle). Neither a larger maximum step nor looser tolerances helped without moving the frequency
by 1%.

The loop bench now uses the two runs that the specification allows for a loop over 30 minutes a corner: a settling
run with the oscillator and divider replaced by models fitted at the same corner, and ten reference cycles with every
block on transistors. The whole transistor run stays available as `make loop-whole`.
