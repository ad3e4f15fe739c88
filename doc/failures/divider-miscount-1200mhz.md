# Divider miscounts at 1.2 GHz, slow corner

benches/divider_margin.sp at the slow corner counts correctly at 900, 1000 and 1100 MHz for N = 8 and N = 15. At 1200 MHz FB never rises with N = 8, and N = 15 counts 14. At 1400 MHz both counts are right again, so the limit is not a clean frequency boundary.

The likely cause is the MODIN path of the first cell. MODIN changes two latch delays after a rising edge of that cell's own output and must settle before the next CLK rising edge, so some clock periods place it inside the latch setup window. This was not traced further because the operating clock is at most 750 MHz and the divider passes up to 1100 MHz. No fix was made. You should read divider_max_clk_mhz as the last frequency of an unbroken run of passes from the bottom of the sweep.
