# Preset settling of the filter capacitor above 1 us

benches/charge_pump_preset.sp starts the filter empty and raises PRESET. VOUT reaches the level within a few ns, but the 25 pF capacitor behind R1 needs 1.36 to 1.57 us at the typical corner to come within 10 mV, and it is still 27 to 48 mV short at 1 us. The slow corner needs 1.67 to 1.94 us (up to 80 mV short at 1 us) and the fast corner 1.10 to 1.25 us.

R1 x C1 alone is 315 ns, so even a source of zero resistance needs 1.29 us to settle a 0.6 V step to 10 mV. The divider (1.2 kOhm at the 1/2 tap) and the two transmission gates add about 1.7 kOhm and stretch the time constant to about 360 ns. The target is left missed. If the loop needs a faster preset, you can hold PRESET for 1.5 us, or start acquisition with the residual error, which is under 50 mV.
