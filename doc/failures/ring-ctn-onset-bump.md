# Frequency bump at the CTN onset

With a 1 um CTN NMOS and a 74 fF capacitor the frequency rose by about 1% as VCTRL went from 0.45 to 0.55 V, at the typical corner with VREG = 0.85 V, so the tuning curve was not monotonic. Just after turn-on the narrow NMOS puts a resistor in series with the capacitor, and the node sees loss rather than capacitance.

A 4 um CTN NMOS with 0.26 um length removed the bump, because it switches the capacitor in over a smaller range of VCTRL. The case was found with a hand sweep deck, and benches/ring_tune.sp prints band_monotonic for every band.
