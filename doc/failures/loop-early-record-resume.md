# Oscillator run stopped at its early record

The oscillator run writes its record up to the lock visits, so that the transistor run can start while the sweep
goes on. The first version held the run with `stop when time > T`, wrote the record and called `resume`. In
`signoff sim signoff/pll.toml loop --corner fast -j 1` and `--corner slow` on 30a320b both benches failed with
"transient 1 stopped at 3.50011e-07 s, short of its stop at 4.91e-07 s" (3.30e-07 of 4.71e-07 at slow).

## Cause

The stop condition stays armed after it fires, so the resumed transient stopped again at its first step past T.

## Fix

`delete all` clears the stop before `resume`, as the closing control of the closed runs already did. The runs on
9406bd4 ended at their stop times at both corners. Note that when a bench fails after the early record
has started the transistor run, its process still waits for that ngspice before it exits.
