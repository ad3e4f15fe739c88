# Cold start bench stopped on an unknown band code

The first cold start bench declared rst_n with an initial value of 0. Icarus gives no falling edge for a declaration
initializer, so pll_ctrl's FB Gray counter was never reset, and the first trial count was unknown. The band code that
followed it was x1000 at 10.69 µs, and the regulator model stopped the run with a fatal error (typical parameter set,
model with pll_ctrl).

The bench now drives rst_n to 0 from an initial block, so every asynchronous reset sees the edge. The regulator's
fatal check on an unknown band code while enabled is kept, because it found this fault at once.
