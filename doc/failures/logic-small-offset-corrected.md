# A small frequency step never reaches the count detector

The first frequency-offset case scaled the ring by 1.005 in lock and expected lost lock. The loop corrected the step
instead. FB stayed within 0.469 ns of REF for the next 2000 reference cycles, inside the lock window's 1.3 ns less
the PFD's 0.57 ns reset pulse, and lock was never dropped (logic bench at N = 12, model on the measured typical
parameter set). This is correct behaviour, because a loop that can still tune never slips. A 2% step did drop
lock, 8 cycles after the step, on the phase window.

A slow slip only happens when the loop can no longer pull, for example with VCTRL at the end of the pump's range,
which the model does not limit. The offset case therefore opens the pump (cp_en forced low at the model) and holds
phase_ok high at the logic, so that only the REF and FB count can see the 0.5% offset. Lock then drops 302 cycles
after the offset, which lies between one and two slips of 200 cycles, sets lost lock and recalibrates.
