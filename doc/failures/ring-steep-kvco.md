# Kvco too steep at mid-window

With a 7 x 7 um cap_cmim (74 fF) in every CTN, Kvco at VCTRL = VDD/2 was between -0.63 and -0.91 times f per volt over the bands at the typical corner in benches/ring_tune.sp. The target is about -0.4.

The capacitor was reduced to 5 x 5 um (38 fF). The same bench then gave -0.39 to -0.58 times f per volt, with every band still more than 23% wide.
