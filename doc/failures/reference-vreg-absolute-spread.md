# VREG over half a code step above its target at the slow corner

With the string fed by the bandgap, every VREG target is absolute (0.508 V times 1.0218 a code). regulator_static
(`signoff sim runs/long.toml regulator_static --corner C -j 1`, commit 972b504, schematic) puts VREG 7.57 mV (0.68 of
a code step) above its target at code 0 at the slow corner, and 0.46 to 0.68 of a step above at every code from 0 to
30. The slow-cold crossing gives 0.48 of a step at code 0, typical 0.03 and fast 0.30 below. Before the connection
the target followed VDD and the worst error at any of these corners was 0.34 of a step.

Most of the error is the bandgap's own spread. VBG spans -0.45% to +0.98% of its typical value over the corners
(bandgap bench), and VREG at code 16 over VBG is 1.1912 at typical, 1.1913 at fast and 1.1926 at slow-cold. At the
slow corner that ratio is 1.1986, 0.6% higher. At the typical process VREG at code 16 is 0.7184 V at -40 °C, 0.7168 V
at 27 °C and 0.7220 V at 125 °C, so the extra part grows with heat. Every rppd of the string, the bandgap and the
filter changes only its sheet resistance with the corner, so the ratio of the string to the bandgap's resistors hardly
moves with the resistor corner (cornerRES.lib of the kit). Whether the rest comes from the bandgap's output mirror at the string's voltage or
from the regulator was not found.

The miss costs about 1% of frequency on a band, which the band search absorbs by taking a neighbouring code. The
range bench measures VREG at every code and was not run again here. A trim of the bottom resistor, or a bandgap whose
output current does not rise with heat at the ss corner, would close it. Neither was tried, because the bandgap is
held as it is and circuits/regulator.sp is being redesigned elsewhere.
