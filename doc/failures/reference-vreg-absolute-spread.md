# VREG over half a code step above its target at the slow corner

With the string fed by the bandgap, every VREG target is absolute (0.508 V times 1.0218 a code). regulator_static
(`signoff sim runs/long.toml regulator_static --corner C -j 1`, commit 972b504, schematic) puts VREG 7.57 mV (0.68 of
a code step) above its target at code 0 at the slow corner, and 0.46 to 0.68 of a step above at every code from 0 to
30. The slow-cold crossing gives 0.48 of a step at code 0, typical 0.03 and fast 0.30 below. Before the connection the
target followed VDD and the worst error at any of these corners was 0.34 of a step.

Most of the error is the bandgap's own spread. VBG spans -0.45% to +0.98% of its typical value over the corners
(bandgap bench), and VREG at code 16 over VBG is 1.1912 at typical, 1.1913 at fast and 1.1926 at slow-cold. At the
slow corner that ratio is 1.1986, 0.6% higher. At the typical process VREG at code 16 is 0.7184 V at -40 °C, 0.7168 V
at 27 °C and 0.7220 V at 125 °C, so the extra part grows with heat. Every rppd of the string, the bandgap and the
filter changes only its sheet resistance with the corner (cornerRES.lib of the kit), and an rppd of 1 µm and one of 8
µm width rise 2.04% and 2.05% from 27 to 125 °C in a hand run, so the string's ratio to the bandgap's resistors does
not move. The rest is current that enters the string below its top. A hand run of the bench's deck at code 16 at the
typical process (kept under build/ only) compares IREF_STRING with the current through the bottom resistor, read from
its voltage and its own resistance at that temperature. The two agree within 0.01% at -40 and 27 °C, but at 125 °C the
bottom carries 12.377 µA against 12.288 µA at the top, 88 nA (0.72%) more, which matches the 0.73% that VREG rises
from 27 to 125 °C. The extra current comes from the tap tree that hangs on every tap. Its likely source is the
junctions of the tree's PMOS switches to their well at VDD, which was not separated further.

The miss costs about 1% of frequency on a band, which the band search absorbs by taking a neighbouring code. The range
bench measures VREG at every code and was not run again here. A larger string current, or tree switches that leak less
into the string, would remove the heat part, and a trim of the bottom resistor the bandgap's own spread. None was
tried, because the bandgap is held as it is and circuits/regulator.sp is being redesigned elsewhere.

## After the minimum load

On the circuits of commit a8e4e6a, with the minimum load on VREG and the string 0.43 percent longer, `signoff sim
runs/long.toml regulator_static --corner slow -j 1` puts code 0 at +4.97 mV, 0.45 of a code step, and no code over
that. Fast gives -5.15 mV at code 0, 0.47 of a step, typical 0.22 and the slow-cold crossing 0.18 (schematic,
doc/runs/regulator.md). Every code is now within half a step, but the spread is about the same, 0.92 of a step from
slow to fast at code 0 against 0.98 before, and the centred string only shares it out between the two ends.
