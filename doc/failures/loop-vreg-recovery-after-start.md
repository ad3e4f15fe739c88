# Band trials read high while VREG recovered

Each band trial of the calibration starts from an operating point with the ring's phase nodes held apart, and the
first benches held them at 0 V and 0.4 V. Held that way the ring drew less than its running current, so the operating
point put VREG 17 mV above its running value at band 19 (typical corner). After the ring started, the regulator took
VREG down with a time constant of about 230 ns (run of 1.5 us at band 19, VCTRL 0.6 V), and the frequency fell from
612 MHz to 580 MHz. The trials measured it 60 to 90 ns after the start and read about 4% high, which moved the lock
voltage and, in the closed transistor run, started the oscillator 0.3% slow.

The held levels now follow the band's expected VREG (0.085 and 0.54 of it), which were found by interpolating two
trial patterns at band 19. The band 19 trial of the next calibration read 580.9 MHz, against 580.0 MHz after 1.5 us
in the run above. Other bands and corners were not checked this way. The load regulation
of the regulator (about 17 mV for 1 mA) and its slow recovery remain, and they act on the loop too, because the ring
current changes with VCTRL.

The held levels still leave VREG 0.9 mV high on band 20 at typical and 6 mV high on band 26 at slow, and the
recovery takes over 1 us at slow. The loop bench now extrapolates the regulator's running state from a first run
and starts its tuning curve and its transistor run from that state, as the note on the regulator start describes.
