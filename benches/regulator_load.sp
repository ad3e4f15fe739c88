Regulator load step and ripple
.include circuits/regulator.sp
.include circuits/bandgap.sp

.options method=trap

* supply the block
VSUPPLY vdd 0 dc {vdd}
VEN en_drive 0 dc {vdd}
REN en_drive en 100

* drive the code lines through 100 ohm
VB0 b0_drive 0 dc 0
VB1 b1_drive 0 dc 0
VB2 b2_drive 0 dc 0
VB3 b3_drive 0 dc 0
VB4 b4_drive 0 dc 0
RB0 b0_drive b0 100
RB1 b1_drive b1 100
RB2 b2_drive b2 100
RB3 b3_drive b3 100
RB4 b4_drive b4 100

* feed the string from the bandgap, whose pump output sees a resistor near the pump's diode voltage
XBG vdd 0 en iref_string iref_pump vbg bandgap
XRPUMP iref_pump 0 0 rppd w=1u l=80u b=0
XREG vdd 0 en b0 b1 b2 b3 b4 iref_string vreg regulator

* load with the ring resistor, a 20 percent step and the switching pulses
RLOAD vreg 0 1k
ISTEP vreg 0 pulse(0 0.1m 2u 1n 1n 3u 10u)
IPULSE vreg 0 pulse(0 0 0 50p 50p 158p 1)

.control
set noaskquit
op
set vdd_value = "$&v(vdd)"
set first = 0.508
set ratio = 1.0218
set exponent = 3.3492

foreach code 0 16 31
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vb0 dc = $&b0*$vdd_value
  alter vb1 dc = $&b1*$vdd_value
  alter vb2 dc = $&b2*$vdd_value
  alter vb3 dc = $&b3*$vdd_value
  alter vb4 dc = $&b4*$vdd_value
  let target = $first*$ratio^$code
  let current = 0.5m*(target/0.5)^$exponent
  let load = target/current
  let step = 0.2*current
  set load = "$&load"
  set step = "$&step"
  alter rload = $load
  alter @istep[pulse] = [ 0 $step 2u 1n 1n 3u 10u ]

  * step the load up at 2 us and back at 5 us
  echo "regulator: load step at code $code"
  tran 2n 8u 0 5n
  meas tran before avg v(vreg) from=1.5u to=2u
  meas tran loaded avg v(vreg) from=4.5u to=5u
  meas tran released avg v(vreg) from=7.5u to=8u
  meas tran dip min v(vreg) from=2u to=5u
  meas tran rise max v(vreg) from=5u to=8u
  meas tran after_dip max v(vreg) from=2.05u to=5u
  meas tran after_rise min v(vreg) from=5.05u to=8u
  let dip_mv = (before - dip)*1000
  let rise_mv = (rise - released)*1000
  let ring_up_pct = 100*(after_dip - loaded)/(loaded - dip)
  let ring_down_pct = 100*(released - after_rise)/(rise - released)
  let regulation_mv = (before - loaded)*1000
  let step_ma = $step*1000
  echo "load_step_ma_code$code = $&step_ma"
  echo "dip_mv_code$code = $&dip_mv"
  echo "rise_mv_code$code = $&rise_mv"
  echo "load_regulation_mv_code$code = $&regulation_mv"
  echo "ringing_pct_up_code$code = $&ring_up_pct"
  echo "ringing_pct_down_code$code = $&ring_down_pct"
end

* Replace 40 percent of the code 31 load by quarter-period pulses at 1.2 GHz.
* The step source carries the pulses' average at the operating point and drops out at t = 0,
* so the average load stays the same and the run can be short.
echo "regulator: pulse ripple at code 31"
let average = 0.4*$step/0.2
let peak = 4*average
let reduced = $load/0.6
alter rload = $&reduced
alter @istep[pulse] = [ $&average 0 0 50p 50p 10u 20u ]
alter @ipulse[pulse] = [ 0 $&peak 0 50p 50p 158p 833p ]
tran 16p 0.4u 0.1u 16p
meas tran ripple_high max v(vreg) from=0.1u to=0.4u
meas tran ripple_low min v(vreg) from=0.1u to=0.4u
meas tran pulsed avg v(vreg) from=0.1u to=0.4u
let ripple_mv = (ripple_high - ripple_low)*1000
echo "ripple_mv_pp_code31 = $&ripple_mv"
echo "vreg_pulsed_code31 = $&pulsed"
echo "regulator: done"
.endc
.end
