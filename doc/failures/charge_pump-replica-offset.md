# Replica follower offset near the top of the window

After the mirror loads of the replica amplifier were lengthened to 2 um, the idle node sat 106 mV below VOUT at VOUT = 0.84 V in the slow corner. The larger load VSG pushed the NMOS input pair into triode. Because the preset switch well follows the idle node, the offset showed up as 0.58 nA of leakage at the top of the window in benches/charge_pump_dc.sp.

The loads were returned to 1 um and widened (16 um PMOS, 8 um NMOS). A probe of the idle node then read an offset of -19 mV at 0.84 V and +8 mV at 0.3 V, and the worst leakage at the slow corner fell to 81 pA.
