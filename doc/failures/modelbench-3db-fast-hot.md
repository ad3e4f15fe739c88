# Closed-loop bandwidth over 4 MHz at the fast corner, hot

At the fast process and 1.26 V but 125 C, the model bench (`signoff sim -j 1 signoff/pll.toml model --corner fast --at temp=125`, schematic block measurements with the model and pll_ctrl) gave a closed-loop -3 dB bandwidth of 4.02 MHz at N = 12. The crossover there was 2.42 MHz and the phase margin 60.5 deg. The calibration chose band 14 and ICP code 5, and the loop locks at 0.595 V, where that band's slope is -352 MHz/V.

The pump code follows the count difference between the presets at 3/8 and 5/8 of VDD, which averages the ring's slope over 0.47 to 0.79 V. The slope changes by up to 1.8 times across VDD/2, so a loop that locks just below VDD/2 gets more gain than the target. Over the five model bench runs (typical, slow and fast at their own temperatures, typical and fast again at 125 C), the crossover lies between 1.28 MHz (slow, N = 11) and 2.42 MHz, and the -3 dB bandwidth between 1.92 and 4.02 MHz.

The case stays open. The loop bandwidth row judges the crossover, which is met, and CI runs the fast corner's bandwidth row at -40 C only. A lower GAIN_TARGET moves the lowest crossover towards 1 MHz by the same share, so the lasting fix is a narrower pair of gain presets around VDD/2 or a smoother tuning curve.

In the CI run on the merged tree, with the raised bottom tap of the regulator, the same corner at 125 C gave 4.12 MHz at N = 11 with a crossover of 2.46 MHz, and the crossover over every corner and N lay between 1.21 and 2.46 MHz (model bench, schematic block measurements).
