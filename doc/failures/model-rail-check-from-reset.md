# VCTRL rail check tripped by leakage from reset

The loop filter model raised an error as soon as VCTRL left 0 V to VDD. In the cold start bench (typical parameter
set, model) the filter starts empty, the pump is off and leak_a is -50 pA, so VCTRL reached -0.43 µV 10 ns after time
zero, before the logic had raised PRESET, and the run reported VCTRL outside the rails.

The check now allows 10 mV beyond either rail. Leakage alone moves an idle 25 pF filter by about 2 mV in a
millisecond, while a pump that drives VCTRL into a rail passes 10 mV within a few nanoseconds.
