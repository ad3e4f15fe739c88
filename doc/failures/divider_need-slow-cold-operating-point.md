# Divider need bench stopped at the slow-cold crossing

benches/divider_need.sp searches the band for N = 12 at VCTRL = VDD/2 and then counts the divider from the ring's
own PH0 with VCTRL forced to 0 V and to 3/8 of VDD. At the slow-cold crossing (ss, -40 °C, 1.14 V, passives wcs,
extracted ring with the other blocks on their schematics, `signoff sim runs/crossings.toml divider_need --corner
slow --at temp=-40 -j 1`) the search ran and chose code 22 (highest trial 671 MHz at code 24), and then the
operating point of every count run failed. ngspice warned of a singular matrix at a node between two rppd resistors of the ring's RTN
and gave up after gmin and source stepping with "Timestep too small", so the divider was not judged at its need there.
The same deck ran at the typical corner and at the other three crossings, where the divider counted right at
929 to 991 MHz.

A one-run copy of the deck at band 22 (not kept) showed that the operating point fails whenever VCTRL is forced to
0 V from the start, and converges at VDD/2. Most likely the fine-tuning devices that VCTRL turns off leak so
little at -40 °C on the slow process that nodes of the RTN are left almost floating. With VCTRL held at VDD/2 for 2 ns
and then ramped to 0 V by 10 ns, the operating point converged and the divider counted 12.006 PH0 cycles at
808.5 MHz for N = 12 and 7.999 cycles at 808.7 MHz for N = 8. The count at 3/8 of VDD was not run. The ring and the divider are therefore not shown to fail, only the bench's start.

The proposed fix is to give the count runs this ramp (Vforce as a PWL from VDD/2 to the forced level) and to run
divider_need again at every corner and crossing, since the start of every count run changes.

## Fix

The count runs now hold VCTRL at VDD/2 for 2 ns and ramp it to the forced level by 10 ns. With that deck
divider_need ran at the typical corner and at all four crossings (`make crossings`, records in doc/runs/crossings/).
At slow-cold it chose band 22 and counted 12.006, 7.999 and 12.013 PH0 cycles at up to 809 MHz, so the divider counts
right at its need there.
