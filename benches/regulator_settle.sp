Regulator settling after code steps
.include circuits/regulator.sp
.include circuits/bandgap.sp

.options method=trap
.param edge=40p

* supply the block
VSUPPLY vdd 0 dc {vdd}
VEN en_drive 0 dc {vdd}
REN en_drive en 100

* step the code through 0, 31, 0, 8, 16, 24, 16 at 5 us and then every 10 us
VB0 b0_drive 0 pwl(0 0 5u 0 {5u+edge} {vdd} 15u {vdd} {15u+edge} 0)
VB1 b1_drive 0 pwl(0 0 5u 0 {5u+edge} {vdd} 15u {vdd} {15u+edge} 0)
VB2 b2_drive 0 pwl(0 0 5u 0 {5u+edge} {vdd} 15u {vdd} {15u+edge} 0)
VB3 b3_drive 0 pwl(0 0 5u 0 {5u+edge} {vdd} 15u {vdd} {15u+edge} 0 25u 0 {25u+edge} {vdd} 35u {vdd} {35u+edge} 0 45u 0 {45u+edge} {vdd} 55u {vdd} {55u+edge} 0)
VB4 b4_drive 0 pwl(0 0 5u 0 {5u+edge} {vdd} 15u {vdd} {15u+edge} 0 35u 0 {35u+edge} {vdd})
RB0 b0_drive b0 100
RB1 b1_drive b1 100
RB2 b2_drive b2 100
RB3 b3_drive b3 100
RB4 b4_drive b4 100

* feed the string from the bandgap, whose pump output sees a resistor near the pump's diode voltage
XBG vdd 0 en iref_string iref_pump vbg bandgap
XRPUMP iref_pump 0 0 rppd w=1u l=80u b=0
XREG vdd 0 en b0 b1 b2 b3 b4 iref_string vreg regulator

* Model the ring as a current rising with VREG (0.5 mA at 0.5 V, 6 mA at 1.05 V),
* because a fixed resistor is only right for one code.
BLOAD vreg 0 i = 0.5m*pow(max(v(vreg), 0)/0.5, 3.3492)

.control
set noaskquit
echo "regulator: transient, 65 us"
tran 5n 65u 0 10n
echo "regulator: measuring"

* find the last time VREG is over 1 mV from its value at the end of each window
set labels = ( full_up full_down step8_up_0to8 step8_up_8to16 step8_up_16to24 step8_down_24to16 )
set starts = ( 5u 15u 25u 35u 45u 55u )
set index = 1
repeat 6
  set start = $starts[$index]
  set label = $labels[$index]
  let stop = $start + 10u
  let tail_start = $start + 9u
  set stop = "$&stop"
  set tail_start = "$&tail_start"
  meas tran final avg v(vreg) from=$tail_start to=$stop
  let window = (time gt $start) * (time lt $stop)
  let outside = abs(v(vreg) - final) gt 1m
  let settle_us = (vecmax(window*outside*time) - $start)*1e6
  echo "vreg_after_$label = $&final"
  echo "settle_us_$label = $&settle_us"
  let next = $index + 1
  set index = "$&next"
end
echo "regulator: done"
.endc
.end
