# Bandgap supply rejection near 1 MHz

The bandgap bench gives 24.9 to 29.8 dB of rejection from VDD to VBG at 1 MHz, and 18.9 to 22.5 dB for the string current's relative change, against 29 to 42 dB at 0.1 MHz (doc/runs/bandgap.md). No limit applies to the block on its own, but the supply-step target of the plan will need its share once the string and the pump are fed from it.

In an AC run at the typical corner, node_a moved 5.3 mV and VBG 41 mV for each volt on VDD at 1 MHz. Node_a sits on about 11 kΩ (the diode in parallel with R2) and VBG on 98 kΩ, so both show the same change of 0.4 to 0.5 µA/V in the core current. At 0.1 MHz the amplifier still corrects the current, and above a few MHz the output capacitor filters VBG, but between the two the current moves with the supply.

These variants were tried by hand at the three corners and at -40 and 125 °C, and none moved the 1 MHz figure by more than about 1 dB:

| Variant | VBG rejection at 1 MHz, typical at 125 °C |
|---|---|
| As built (XCG 25 µm square) | 26.0 dB |
| XCG 10 µm square | 26.3 dB |
| XCG 40 µm square | 26.7 dB |
| XCG 50 µm square | 27.5 dB |
| Every source PMOS at L = 4 µm, twice as wide | 25.7 dB |
| 10 µm square capacitor from amp_left to VDD | 25.5 dB |

The same AC run shows the source gates 8.0 mV away from VDD for each volt at 10 kHz, which is the loop's correction of the sources' drain conductance, and 11.5 mV at 1 MHz. With the sources at L = 4 µm the 10 kHz figure fell to 5.0 mV but the 1 MHz figure stayed at 10.6 mV, so the drain conductance alone does not set the 1 MHz loss. At 1 MHz the mirror node amp_left is also 28 mV away from VDD, and the tail moves 31 mV, for each volt on VDD.

Moving the amplifier's inputs to taps at 0.7 of node_a and node_b raised the input pair's drain voltage at ss -40 °C from 0.07 V to 0.27 V, which the block keeps. It changed the slow-cold line figure only from -23.8 to -21.8 mV/V and the 0.1 MHz rejection there from 27.9 to 29.4 dB.

The cause is not yet found, so the note stays open. The next attempts are a cascode on each source, within the 0.36 V of drain headroom at ss -40 °C, and a faster amplifier.
