# VREG after a band step is not first-order

The model moves VREG towards a new band's level with one time constant. On the schematic (regulator and ring, VCTRL at VDD/2, typical corner) a step from code 16 to code 8 holds VREG for about 50 ns while the tap filter charges, and then VREG falls at an almost constant rate of up to 0.13 V/us until it is close to the new level. The response is slew-limited rather than exponential, so no single time constant matches the whole curve.

The model bench takes vreg_tau_s as the step size over the steepest rate of a 300 ns record, measured over 25 ns windows. A first-order response with that time constant is never faster than the schematic, so the band search's 5 us wait is judged on the safe side. The typical model bench run (`signoff sim -j 1 signoff/pll.toml model --corner typical --at temp=27`) gave 931 ns. The case stays open, because the model's VREG early in a band trial runs ahead of the schematic's by up to the 50 ns delay and later behind it.
