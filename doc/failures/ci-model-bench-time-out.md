# Model bench runs timed out in CI

The first clean-clone run of `.ci/run` on 6e53ea1 ended the spec check in ERROR. Four of the six model bench runs
(fast, typical, typical at 125 °C and slow at 125 °C) had not finished after the bench's 20 wall minutes, so
loop_bandwidth, phase_margin and relock gave no value at those corners. The runs that finished took 13.3 to 14.7
CPU minutes, against 10 to 11.5 in a quiet run, because block runs outside CI (ring_start and divider_need, five
ngspice processes) shared the eight cores with the sign-off, and the spur and flow benches now run beside the others.

The time-outs in signoff/pll.toml are now two to three times each bench's CPU minutes (model 45, loop 90, spur 40,
flow 45, jitter 45, phases 15 wall minutes), and nothing else runs beside CI. The next clean-clone run, of 0fdfcec,
finished every bench, with the model bench at 10.0 to 11.5 CPU minutes a run.
