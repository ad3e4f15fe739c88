# Band table reads the ring before the regulator settles

Every code of the band table starts from its own operating point, where the held ring draws less current than the running ring. VREG therefore starts a few millivolts above its settled level and the regulator takes several hundred nanoseconds to pull it down, while the table counts its periods in the first few tens of nanoseconds. The table reads the ring fast by the same share as the closed transistor loop, which runs on a settled regulator, would see it slow.

The model bench holds the band nearest 600 MHz at VDD/2 for 600 ns, extrapolates the frequency and VREG of 20 ns windows ending at 200, 400 and 600 ns to their limits as one exponential, and scales every band of the model's parameter set by the settled-over-early frequency ratio. On the schematic the model bench gave these corrections. An earlier version watched only 300 ns (windows ending at 100, 200 and 300 ns), which read the typical correction as -0.22% and the slow one as -1.20%.

| Run | Band | Frequency | VREG |
|---|---|---|---|
| `signoff sim -j 1 signoff/pll.toml model --corner typical --at temp=27` | 20 | -0.37% | -0.87 mV |
| `signoff sim -j 1 signoff/pll.toml model --corner slow --at temp=125` | 26 | -1.24% | -5.16 mV |

The case stays partly open. The ratio of one band is applied to all 32, and bands far below 600 MHz draw less current, so they are probably corrected too far. The range bench prints the uncorrected table, which reads its highest frequency about 1% high at the slow corner, well inside that row's margin.
