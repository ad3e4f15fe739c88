# Pump current spread across corners

benches/charge_pump_dc.sp gives 50.5 uA at code 3 and mid-window at the typical corner, 40.1 uA at the slow corner and 63.6 uA at the fast corner. Against the nominal 50 uA this is -20% and +27%, far outside 10%.

The reference is (VDD - VGS)/Rref, and most of the spread is intended. The rppd corner moves Icp against R1, so Icp x R1 moves only -11% at the slow corner and +12% at the fast corner. The rest comes from VDD (about 1.4% of current for each 1% of VDD) and from VGS, which rises at the slow corner and falls at the fast corner. Within each corner the current stays within 6.2% of its mid-window value from 0.3 V to VDD - 0.3 V, and UP matches DN within 2.1% at mid-window. A supply-independent reference (VGS/R or a bandgap) would be needed to narrow the product further, and none was tried.
