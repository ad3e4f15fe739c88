# Regulator tap string drifts with temperature

The first string used rppd 2 um wide, so each 400 ohm step segment was under 3 um long and about 9 percent of its resistance sat in the two contact heads. The heads have a temperature coefficient of -950 ppm/K against +170 ppm/K for the body, while the long bottom and top resistors are nearly all body. At the slow corner (125 C) this moved the code 0 tap fraction by +0.61 percent and at the fast corner (-40 C) by -0.52 percent, about 3 mV at VREG. It was found in a hand run of the open-circuit taps, after `benches/regulator_static.sp` showed a slow-corner error of 7.8 mV at code 0.

The string is now 8 um wide, so the head share of a step segment is about 2 percent. The code 0 drift fell to +0.22 percent (slow) and -0.14 percent (fast).
