# Charge pump standby leakage above 1 nA at 125 C

The leakage step of benches/charge_pump_dc.sp at the slow corner read 2.4 nA into VOUT at VOUT = 0.3 V with EN low. Most of it came from the DN switch and the PMOS half of the preset switch, whose wells sat at VDD, so their drain junctions next to VOUT carried 0.84 V of reverse bias. The source tail also stayed 0.29 V above VOUT because the idle PMOS switch conducts poorly near 0.3 V.

The wells of both DN steering switches were moved to the source tail, and the well of the preset switch next to VOUT was moved to the T-switch middle node. EN low now stops both current arrays, so both tails settle onto the idle node. After the change the same bench reads 81 pA at the slow corner.
