# Bandgap resting at low current

The first bandgap core compared node_a with node_b through a matched NMOS pair. At the fast corner (ff, 1.26 V) at -40 °C its operating point came to rest with node_a and node_b both at 0.273 V, the string output at 3.7 µA instead of 14 µA, and the start node at 0.137 V. Both bipolar transistors were off and the two R2 resistors carried equal currents, so the amplifier saw no difference. The start device stayed off because XMSS, its gate at 0.27 V, sank the weak pull-up's current.

XMIB is now 1.25 times as wide as XMIA. With the two inputs equal, the amplifier pulls the source gates low, so the loop has no resting point below the normal one. The built-in offset adds 16 to 24 mV to the voltage across XR1, and XR1 was lengthened to 130 µm to restore the temperature coefficient.

The operating point was then solved from node_a and node_b set to 0.1, 0.27 and 0.4 V with the source gates near VDD - 0.4 V, at typical, slow and fast and at -40, 27 and 125 °C. Every case reached the normal state (VBG 0.599 to 0.608 V). These were trial runs of the schematic by hand with the kit's corner libraries. The bandgap bench then starts the block from VDD ramped from 0 V in 1 µs and in 100 µs, and from EN, at every corner and at the slow-cold crossing (doc/runs/bandgap.md).
