# Preset levels low by up to 10 mV

The preset step of benches/charge_pump_dc.sp at the typical corner gave 0.4959 VDD for the 1/2 level and 0.6168 VDD for the 5/8 level. The 30 um PMOS header of the divider had about 100 Ohm against 58 Ohm for the footer, so the string sat low.

The header was widened to 160 um and the footer to 20 um. The levels now read 0.5015, 0.3776 and 0.6253 of VDD at the typical corner and stay within 0.3% of VDD at every corner.
