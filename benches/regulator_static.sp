Regulator static sweep
.include circuits/regulator.sp
.include circuits/bandgap.sp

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

* start the bandgap on its running side
* Every code solves its operating point from this start, because the bandgap also has a zero-current solution
* that a hot deck can fall into. The values are those of the decks that strobe/decks.py builds.
.nodeset v(xbg.gate)={vdd-0.6} v(xbg.amp_left)={vdd-0.6} v(xbg.node_a)=0.68 v(xbg.node_b)=0.7
+ v(xbg.emitter_b)=0.63 v(xbg.tail_bias)=0.35 v(xbg.amp_tail)=0.24 v(vbg)=0.6
XREG vdd 0 en b0 b1 b2 b3 b4 iref_string vreg regulator

* load with the ring resistor, resized for each code
RLOAD vreg 0 1k

.control
set noaskquit
* Use the default solver, because with KLU the slow corner lost the operating point at single codes.
echo "regulator: starting static sweep"
op
set vdd_value = "$&v(vdd)"
echo "vdd = $vdd_value"

* set the ideal taps and the ring current law
set first = 0.508
set ratio = 1.0218
set exponent = 3.3492

* sweep every code
set code = 0
set worst_error = 0
set worst_loss = 0
repeat 32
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
  let load = target/(0.5m*(target/0.5)^$exponent)
  alter rload = $&load
  op
  let vout = v(vreg)
  let target = $first*$ratio^$code
  let load = target/(0.5m*(target/0.5)^$exponent)
  let error_mv = (vout - target)*1000
  let supply_ma = -i(vsupply)*1000
  let load_ma = vout/load*1000
  let loss_uw = ($vdd_value*supply_ma - vout*load_ma)*1000
  echo "vreg_code$code = $&vout"
  echo "target_code$code = $&target"
  echo "error_mv_code$code = $&error_mv"
  echo "load_ma_code$code = $&load_ma"
  echo "loss_uw_code$code = $&loss_uw"
  let bias_ua = (supply_ma - load_ma)*1000
  echo "bias_ua_code$code = $&bias_ua"
  let larger = abs(error_mv) - abs($worst_error)
  if larger > 0
    set worst_error = "$&error_mv"
  end
  let larger = loss_uw - $worst_loss
  if larger > 0
    set worst_loss = "$&loss_uw"
  end
  let next = $code + 1
  set code = "$&next"
end
echo "worst_error_mv = $worst_error"
echo "worst_loss_uw = $worst_loss"

* check supply dependence at code 16
echo "regulator: supply dependence"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
let target = $first*$ratio^16
let load = target/(0.5m*(target/0.5)^$exponent)
alter rload = $&load
foreach supply 1.14 1.2 1.26
  alter vsupply dc = $supply
  alter ven dc = $supply
  alter vb4 dc = $supply
  op
  echo "vreg_code16_vdd$supply = $&v(vreg)"
end
alter vsupply dc = $vdd_value
alter ven dc = $vdd_value
alter vb4 dc = $vdd_value

* disable
echo "regulator: enable low"
alter ven dc = 0
op
let supply_ua = -i(vsupply)*1e6
echo "vreg_en_low = $&v(vreg)"
echo "supply_ua_en_low = $&supply_ua"
alter ven dc = $vdd_value

* measure input capacitance of B0 and EN
echo "regulator: input capacitance"
alter vb0 ac = 1
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(vb0)))/(2*pi*1meg)*1e15
echo "cin_b0_ff = $&cin_ff"
alter vb0 ac = 0
alter ven ac = 1
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(ven)))/(2*pi*1meg)*1e15
echo "cin_en_ff = $&cin_ff"
echo "regulator: done"
.endc
.end
