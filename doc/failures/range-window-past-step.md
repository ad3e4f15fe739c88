# Range bench windows ran past the next VCTRL step

The first range bench held each VCTRL level for a fixed time (60 ns, then 30 ns) and counted six PH0 periods from 20 ns before the end of each level. Below about 300 MHz six periods take longer than 20 ns, so the count ran past the next VCTRL step and averaged two levels. At the typical corner (schematic, `signoff sim signoff/pll.toml range --corner typical` with that bench) code 0 read 142.9 MHz at VDD - 0.3 V and 169.4 MHz at VDD/2. The same code read 134.9 MHz and 151.1 MHz when each level was counted on its own. Kvco of codes 0 to 11 read 5 to 24% low, and the lowest frequency of the plan (the low_mhz figure, 143 MHz) was one of the mixed values.

The band table now sizes every window in periods predicted from the two codes below, so each count starts half a period after its step and ends before the next one. Codes 12 to 31 agreed with the first bench within 0.4% in frequency and 4% in Kvco at the typical corner. The largest differences there come from the level at 0.3 V of codes 21 to 31, where VREG droops by about 5 mV in the 10 ns after the step and the first bench counted later.
