Charge pump preset into the loop filter

.include circuits/charge_pump.sp
.include circuits/bandgap.sp
.include circuits/loop_filter.sp
.options method=trap

* Time the release and the level changes
.param release=4.02u
.param first_change=4.02u
.param second_change=8.02u
.param psel0_first=0 psel0_second=0 psel0_third=0
.param psel1_first=0 psel1_second=0 psel1_third=0

* Drive the supply and static inputs through 1 kOhm
Vsupply VDD 0 {vdd}
VHIGH high_source 0 {vdd}
RHIGH high_source HIGH 1k
VLOW low_source 0 0
RLOW low_source LOW 1k

* Step PSEL while the preset is held
VPSEL0 psel0_source 0 pwl(0 {psel0_first} {first_change} {psel0_first} {first_change + 40p} {psel0_second}
+ {second_change} {psel0_second} {second_change + 40p} {psel0_third})
RPSEL0 psel0_source PSEL0 1k
VPSEL1 psel1_source 0 pwl(0 {psel1_first} {first_change} {psel1_first} {first_change + 40p} {psel1_second}
+ {second_change} {psel1_second} {second_change + 40p} {psel1_third})
RPSEL1 psel1_source PSEL1 1k

* Raise PRESET at 20 ns, then drop it and raise EN on one edge as the logic does
VPRESET preset_source 0 pwl(0 0 20n 0 20.04n {vdd} {release} {vdd} {release + 40p} 0)
RPRESET preset_source PRESET 1k
VEN en_source 0 pwl(0 0 {release} 0 {release + 40p} {vdd})
REN en_source EN 1k

* Load the idle pump at code 7 with the filter and ring input
Xpump LOW HIGH LOW HIGH EN PRESET PSEL0 PSEL1 HIGH HIGH HIGH LOW IREF_PUMP VOUT VDD 0 charge_pump

* Feed the reference from the bandgap, its string output on a string's resistance
XBG VDD 0 VDD IREF_STRING IREF_PUMP VBG bandgap
XRSTRING IREF_STRING 0 0 rppd w=8u l=1200u b=0
Xfilter VOUT VCTRL 0 loop_filter
XCring VCTRL 0 cap_cmim w=9.98u l=9.98u

* Start with the filter empty
.ic v(VOUT)=0 v(VCTRL)=0 v(xfilter.zero_node)=0

.control
set noaskquit
let supply = @Vsupply[dc]
set high = $&supply

* Preset each level from an empty filter, then release it
foreach select 0 1 2
  echo "charge_pump_preset: level $select from an empty filter"
  let bit0 = ($select - 2 * floor($select / 2)) * supply
  let bit1 = floor($select / 2) * supply
  alterparam psel0_first = $&bit0
  alterparam psel0_second = $&bit0
  alterparam psel0_third = $&bit0
  alterparam psel1_first = $&bit1
  alterparam psel1_second = $&bit1
  alterparam psel1_third = $&bit1
  alterparam release = 4.02u
  reset
  tran 1n 4.1u

  let capacitor = v(xfilter.zero_node)
  meas tran level_psel$select find v(VOUT) at=4u
  meas tran capacitor_at_1us_psel$select find capacitor at=1.02u
  let error = abs(capacitor - level_psel$select)
  meas tran settle_10mv_psel$select when error=0.01 cross=last to=4u
  let settle_us = (settle_10mv_psel$select - 20n) * 1e6
  let error_1us = capacitor_at_1us_psel$select - level_psel$select
  let peak_current = vecmax(abs(i(Vsupply)))
  echo "preset_settle_us_psel$select = $&settle_us"
  echo "preset_error_at_1us_volts_psel$select = $&error_1us"
  echo "preset_peak_supply_amps_psel$select = $&peak_current"

  * Read the kick against VCTRL just before the release
  meas tran before_psel$select find v(VCTRL) at=4.019u
  meas tran after_3ns_psel$select find v(VCTRL) at=4.023u
  meas tran after_50ns_psel$select find v(VCTRL) at=4.07u
  meas tran highest_psel$select max v(VCTRL) from=4.02u to=4.07u
  meas tran lowest_psel$select min v(VCTRL) from=4.02u to=4.07u
  let kick_3ns = 1e3 * (after_3ns_psel$select - before_psel$select)
  let kick_50ns = 1e3 * (after_50ns_psel$select - before_psel$select)
  let kick_peak = 1e3 * (highest_psel$select - before_psel$select)
  let kick_down = 1e3 * (before_psel$select - lowest_psel$select)
  if kick_down > kick_peak
    let kick_peak = kick_down
  end
  echo "kick_3ns_mv_psel$select = $&kick_3ns"
  echo "kick_50ns_mv_psel$select = $&kick_50ns"
  echo "kick_peak_mv_psel$select = $&kick_peak"
  destroy all
end

* Follow the logic: 3/8 hold, 5/8 hold, VDD/2 hold, release
echo "charge_pump_preset: gain and centre steps"
alterparam psel0_first = $high
alterparam psel0_second = 0
alterparam psel0_third = 0
alterparam psel1_first = 0
alterparam psel1_second = $high
alterparam psel1_third = 0
alterparam release = 12.02u
reset
tran 1n 12.1u

let capacitor = v(xfilter.zero_node)
meas tran step_low find v(VOUT) at=4u
meas tran step_high find v(VOUT) at=8u
meas tran step_middle find v(VOUT) at=12u
let error_up = abs(capacitor - step_high)
let error_down = abs(capacitor - step_middle)
meas tran settle_gain_step when error_up=0.01 cross=last from=4.02u to=8u
meas tran settle_centre_step when error_down=0.01 cross=last from=8.02u to=12u
let gain_settle_us = (settle_gain_step - 4.02u) * 1e6
let centre_settle_us = (settle_centre_step - 8.02u) * 1e6
echo "gain_step_start_volts = $&step_low"
echo "gain_step_settle_us = $&gain_settle_us"
echo "centre_step_settle_us = $&centre_settle_us"

meas tran before_centre find v(VCTRL) at=12.019u
meas tran after_3ns_centre find v(VCTRL) at=12.023u
meas tran after_50ns_centre find v(VCTRL) at=12.07u
meas tran highest_centre max v(VCTRL) from=12.02u to=12.07u
meas tran lowest_centre min v(VCTRL) from=12.02u to=12.07u
let kick_3ns = 1e3 * (after_3ns_centre - before_centre)
let kick_50ns = 1e3 * (after_50ns_centre - before_centre)
let kick_peak = 1e3 * (highest_centre - before_centre)
let kick_down = 1e3 * (before_centre - lowest_centre)
if kick_down > kick_peak
  let kick_peak = kick_down
end
echo "kick_3ns_mv_centre = $&kick_3ns"
echo "kick_50ns_mv_centre = $&kick_50ns"
echo "kick_peak_mv_centre = $&kick_peak"
.endc
.end
