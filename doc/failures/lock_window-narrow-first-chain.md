# Lock window narrower than 1 ns with the first delay chain

The first chain held four sg13g2_dlygate4sd3_1 cells and one sg13g2_dlygate4sd2_1 cell on each of REF and FB. benches/lock_window.sp at the typical corner (schematic, `signoff sim runs/long.toml lock_window --corner typical`) gave a delay of 1557 ps from REF to the UP sample clock and a window of 645 ps late and 647 ps early, against the 1 ns that the lock detector was planned for.

The window is the chain delay less the time from the REF edge to the end of the PFD's UP pulse. That pulse starts 278 ps after REF and lasts 575 ps at the typical corner, and the sample flop needs about 50 ps of setup, so about 0.9 ns of the chain is spent before the window opens. The PFD's reset pulse is therefore closer to 575 ps than to the 300 ps first estimated.

A fifth sg13g2_dlygate4sd3_1 cell was added to each chain. The same bench then gave a delay of 1897 ps and a window of 991 ps late and 994 ps early at the typical corner.
