# Buffer offset not reduced within the ring node load

The phase buffer's input offset is far above its share. The offset bench (benches/buffer_offset.sp, DC crossing of eight buffers on one input pair at common-mode levels of 0.25 V and 0.45 V) gave a standard deviation of 16 mV over ten slow-corner samples, with per-sample spreads of 9.9 to 20.6 mV. The spacing share of 2.5 ps needs about 3 mV. The input capacitance from benches/buffer_cin.sp at the slow corner is 4.01 fF per pin at VREG = 0.5 V and 3.22 fF at 0.99 V, with a small-signal worst of 4.38 fF. All of these figures are from the schematic.

The buffer in circuits/buffer.sp is unchanged, because no variant tried here met the offset, the load and the stopped-input rule together. The variants below were run as netlists outside the project through the committed mismatch bench (benches/buffer_mismatch.sp, with VREG changed from 0.5 V to 0.9 V, the level of the 600 MHz band at the slow corner), the offset bench, the input capacitance bench and the phases bench. The delay spread is the largest minus the smallest of the eight buffer delays in one sample, over seeds 1 to 6 at the slow corner unless the table says otherwise. Today's buffer gave 12 to 52 ps over seeds 1 to 4.

| Variant | Delay spread | Input capacitance at VREG 0.5 V | Result |
|---|---|---|---|
| Input pair 2 um by 0.26 um, mirror 2 um by 0.5 um | 17.5 and 31.3 ps (VREG 0.5 V, seeds 1 and 4, today's buffer 33.0 and 59.8 ps) | 13.3 fF | Load three times today's |
| Mirror 3 um by 0.26 um | 3.9 to 30.3 ps | 4.0 fF | Equal inputs at 0 V fight again, 431 uA at typical |
| Mirror with about 0.2 V of rppd source degeneration | 9.0 to 24.5 ps | not run | No gain, the diode node slows |
| Weak bleed devices on both stage nodes (0.15 um wide, 0.5 or 1 um long) | 17.3 to 35.9 ps | not run | Removes the fight for equal inputs at every level, but duty falls to 40.6 to 48.4% and the two-input sweep still peaks at 440 uA at typical |
| One shared 2 um by 0.13 um pair with rppd loads, no mirror, both paths after it | 8.3 to 15.2 ps | 4.3 fF | With 2.4 um drivers, a stopped-input fight of 0.86 to 1.01 mA at typical and up to 1.47 mA at fast for equal inputs at every level (benches/buffer_static.sp) |

With the buffer's devices held free of mismatch one group at a time, the mirror gave about three times the spread of the input pair in today's buffer (33 ps against 7 to 11 ps, mismatch bench at VREG 0.5 V). The mirror diodes must run near threshold to keep the input pair saturated at 0 V input, so their current matching is poor, and a longer or degenerated mirror raises the diode voltage or slows the diode node.

The mirror-less variant halved the phase-spacing error on the phases bench (8.1 to 11.5 ps over four slow-corner samples, against 15.0 to 27.6 ps for today's buffer), with duty cycles of 49.7 to 51.3%. Its resistor-loaded pair leaves both stage nodes at the same level whenever the inputs are equal, so the two output halves fight, and at 1.14 V the tail device leaves saturation for a common mode above about 0.3 V. A skew of 20 to 30% between its two load resistors removed the fight only for inputs near 0.25 V.

Pelgrom's rule with the kit's coefficient (2.2 mV um for sg13_lv_pmos) puts about 1.1 um² of gate on each input device for 3 mV of pair offset, roughly 13 fF of input capacitance a pin, about three times today's load. Meeting the share therefore needs either that extra ring load, accepted and re-planned with the band table, or a first stage whose gate swing is bootstrapped. Either is open.

Two more variants were run as netlists outside the project, through the mismatch bench with its measurement moved
to cycles 40 to 43 so that the coupling settles (slow corner, three samples each). Both couple INP and INN through
cap_cmim of 4 um by 4 um into inverters held at their own trip point by an rhigh resistor of about 290 kOhm, which
removes the inverters' threshold mismatch, and keep today's two paths and shared output driver.

| Variant | Delay spread at VREG 0.5 V | Delay spread at VREG 0.9 V | Result |
|---|---|---|---|
| One self-biased inverter an input (0.6 um and 1.5 um by 0.3 um) | 16.8 to 22.4 ps | 11.6 to 17.3 ps | No better than the mirror-less pair. The next inverter's trip point, set against a slow first-stage edge, keeps the mismatch |
| The same with a second self-biased stage, coupled again through 3 um by 3 um | not run | 8.0 to 21.7 ps | No gain |

With the mismatch turned off the same bench gave a spread of 0.01 ps, so the spread is all mismatch.
