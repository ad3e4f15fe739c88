# Ring phase bench stopped on the extracted ring

benches/ring_phase.sp started the ring from rail levels, with core A in quadrature (N0 and N6 at VREG, N2 and N4 at 0 V) and core B in phase with it. On the extracted ring (capacitance only) the operating point of that start did not converge. At the typical corner (`signoff sim runs/crossings.toml ring_phase --corner typical -j 1`) the first search run at VREG = 0.75 V ran, and the second, at 0.85 V, stopped with "Timestep too small; initial timepoint: trouble with node vreg". At the slow-cold crossing (ss, -40 °C, 1.14 V, passives wcs) the first run stopped the same way. On the schematic ring the same deck ran at the typical corner and gave 600 MHz at VREG = 0.745 V with a spacing error of 0.007 ps.

The deck now holds the nodes apart at 0.54 and 0.085 of VREG, the levels that the range and phases benches use on the extracted ring, and runs with KLU. At the slow-cold crossing it then reached 600 MHz at VREG = 0.827 V with a spacing error of 0.84 ps, in 45 CPU seconds. The ring is not changed, and only the start of the bench is, so the figures of the crossings in doc/runs/crossings.md come from the mended deck.
