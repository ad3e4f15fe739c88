Charge pump preset into the loop filter

.include circuits/charge_pump.sp
.include circuits/bandgap.sp
.include circuits/loop_filter.sp
.options method=trap

* Drive the supply and static inputs through 1 kOhm
Vsupply VDD 0 {vdd}
VHIGH high_source 0 {vdd}
RHIGH high_source HIGH 1k
VLOW low_source 0 0
RLOW low_source LOW 1k
VPSEL0 psel0_source 0 0
RPSEL0 psel0_source PSEL0 1k
VPSEL1 psel1_source 0 0
RPSEL1 psel1_source PSEL1 1k

* Raise PRESET at 20 ns with a 40 ps edge
VPRESET preset_source 0 pulse(0 {vdd} 20n 40p 40p 10u 20u)
RPRESET preset_source PRESET 1k

* Hold EN low at code 7 and load the pump with the filter and ring input
Xpump LOW HIGH LOW HIGH LOW PRESET PSEL0 PSEL1 HIGH HIGH HIGH LOW IREF_PUMP VOUT VDD 0 charge_pump

* feed the reference from the bandgap, its string output on a string's resistance
XBG VDD 0 VDD IREF_STRING IREF_PUMP VBG bandgap
XRSTRING IREF_STRING 0 0 rppd w=8u l=1200u b=0
Xfilter VOUT VCTRL 0 loop_filter
XCring VCTRL 0 cap_cmim w=9.98u l=9.98u

* Start with the filter empty
.ic v(VOUT)=0 v(VCTRL)=0 v(xfilter.zero_node)=0

.control
set noaskquit
let supply = @Vsupply[dc]
foreach select 0 1 2
  echo "charge_pump_preset: level $select"
  alter VPSEL0 dc = ($select - 2 * floor($select / 2)) * supply
  alter VPSEL1 dc = floor($select / 2) * supply
  tran 1n 3u
  let capacitor = v(xfilter.zero_node)
  meas tran level_psel$select find v(VOUT) at=3u
  meas tran capacitor_at_1us_psel$select find capacitor at=1.02u
  let error = abs(capacitor - level_psel$select)
  meas tran settle_10mv_psel$select when error=0.01 cross=last
  let settle_us = (settle_10mv_psel$select - 20n) * 1e6
  let error_1us = capacitor_at_1us_psel$select - level_psel$select
  let peak_current = vecmax(abs(i(Vsupply)))
  echo "preset_settle_us_psel$select = $&settle_us"
  echo "preset_error_at_1us_volts_psel$select = $&error_1us"
  echo "preset_peak_supply_amps_psel$select = $&peak_current"
end
.endc
.end
