Charge pump DC currents, leakage and supply

.include circuits/charge_pump.sp
.include circuits/bandgap.sp
.options method=trap

* Force the supply and the output
Vsupply VDD 0 {vdd}
Vforce VOUT 0 {vdd/2}

* Drive the logic inputs through 1 kOhm
VUP up_source 0 0
RUP up_source UP 1k
VUPB upb_source 0 {vdd}
RUPB upb_source UPB 1k
VDN dn_source 0 0
RDN dn_source DN 1k
VDNB dnb_source 0 {vdd}
RDNB dnb_source DNB 1k
VEN en_source 0 {vdd}
REN en_source EN 1k
VPRESET preset_source 0 0
RPRESET preset_source PRESET 1k
VPSEL0 psel0_source 0 0
RPSEL0 psel0_source PSEL0 1k
VPSEL1 psel1_source 0 0
RPSEL1 psel1_source PSEL1 1k
VI0 i0_source 0 0
RI0 i0_source I0 1k
VI1 i1_source 0 0
RI1 i1_source I1 1k
VI2 i2_source 0 0
RI2 i2_source I2 1k
VI3 i3_source 0 0
RI3 i3_source I3 1k

Xpump UP UPB DN DNB EN PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF_PUMP VOUT VDD 0 charge_pump

* Feed the reference from the bandgap, on while EN is low as in the PLL, its string output on a string's resistance
* The supply current below therefore includes the bandgap's.
XBG VDD 0 VDD IREF_STRING IREF_PUMP VBG bandgap
XRSTRING IREF_STRING 0 0 rppd w=8u l=1200u b=0

* Load a second pump in preset with the filter
Vsupply_preset VDD_PRESET 0 {vdd}
VHOLD hold_source 0 {vdd}
RHOLD hold_source HOLD 1k
VOFF off_source 0 0
ROFF off_source OFF 1k
Xpreset OFF HOLD OFF HOLD OFF PRESET PSEL0 PSEL1 I0 I1 I2 I3 PRESET_IREF_PUMP preset_out VDD_PRESET 0 charge_pump
XBGPRESET VDD_PRESET 0 VDD_PRESET PRESET_IREF_STRING PRESET_IREF_PUMP PRESET_VBG bandgap
XRSTRINGPRESET PRESET_IREF_STRING 0 0 rppd w=8u l=1200u b=0
.include circuits/loop_filter.sp
Xfilter preset_out preset_ctrl 0 loop_filter
XCring preset_ctrl 0 cap_cmim w=9.98u l=9.98u

.control
set noaskquit
let supply = @Vsupply[dc]
let top = supply - 0.3
let high = supply
echo "corner_vdd = $&supply"
set worst_window = 0
set worst_target = 0
set worst_mismatch = 0
set worst_window_mismatch = 0
set worst_step = 0

* Sweep every code with UP alone, then DN alone
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  echo "charge_pump_dc: code $code"
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8)
  alter VI0 dc = b0 * high
  alter VI1 dc = b1 * high
  alter VI2 dc = b2 * high
  alter VI3 dc = b3 * high

  alter VUP dc = high
  alter VUPB dc = 0
  alter VDN dc = 0
  alter VDNB dc = high
  dc Vforce 0.3 $&top 0.01
  let up_current = -i(Vforce)
  set up_plot = $curplot

  alter VUP dc = 0
  alter VUPB dc = high
  alter VDN dc = high
  alter VDNB dc = 0
  dc Vforce 0.3 $&top 0.01
  let down_current = i(Vforce)
  let up_current = {$up_plot}.up_current

  * Report the ends and middle of the window
  let target = 6.25e-6 * ($code + 1)
  let last = length(down_current) - 1
  let mid_index = floor(last / 2)
  let up_low = up_current[0]
  let up_mid = up_current[mid_index]
  let up_high = up_current[last]
  let down_low = down_current[0]
  let down_mid = down_current[mid_index]
  let down_high = down_current[last]
  echo "up_amps_at_0v3_code$code = $&up_low"
  echo "up_amps_at_mid_code$code = $&up_mid"
  echo "up_amps_at_top_code$code = $&up_high"
  echo "down_amps_at_0v3_code$code = $&down_low"
  echo "down_amps_at_mid_code$code = $&down_mid"
  echo "down_amps_at_top_code$code = $&down_high"

  * Compare with mid-window and with the nominal target
  let window_up = vecmax(abs(up_current / up_mid - 1))
  let window_down = vecmax(abs(down_current / down_mid - 1))
  let window_pct = 100 * window_up
  if window_down > window_up
    let window_pct = 100 * window_down
  end
  let target_up = vecmax(abs(up_current / target - 1))
  let target_down = vecmax(abs(down_current / target - 1))
  let target_pct = 100 * target_up
  if target_down > target_up
    let target_pct = 100 * target_down
  end
  let mismatch_pct = 200 * (up_mid - down_mid) / (up_mid + down_mid)
  let window_mismatch = 200 * (up_current - down_current) / (up_current + down_current)
  let window_mismatch_pct = vecmax(abs(window_mismatch))
  echo "window_dev_pct_code$code = $&window_pct"
  echo "target_dev_pct_code$code = $&target_pct"
  echo "mismatch_pct_code$code = $&mismatch_pct"
  echo "window_mismatch_pct_code$code = $&window_mismatch_pct"

  * Compare the step from the code below, both directions at mid-window
  * Carry the previous code in variables, because each sweep opens a new plot
  if $code > 0
    let step_up = up_mid / $previous_up
    let step_down = down_mid / $previous_down
    let step_ratio = step_up
    if step_down > step_up
      let step_ratio = step_down
    end
    echo "step_ratio_code$code = $&step_ratio"
    if $code > 7
      if step_ratio > $worst_step
        set worst_step = $&step_ratio
      end
    end
  end
  set previous_up = $&up_mid
  set previous_down = $&down_mid

  * Judge the worst over the codes that the calibration uses
  if $code > 2
    if window_pct > $worst_window
      set worst_window = $&window_pct
    end
    if target_pct > $worst_target
      set worst_target = $&target_pct
    end
    if abs(mismatch_pct) > $worst_mismatch
      let mismatch_size = abs(mismatch_pct)
      set worst_mismatch = $&mismatch_size
    end
    if window_mismatch_pct > $worst_window_mismatch
      set worst_window_mismatch = $&window_mismatch_pct
    end
  end
end
echo "worst_window_dev_pct = $worst_window"
echo "worst_target_dev_pct = $worst_target"
echo "worst_mismatch_pct = $worst_mismatch"
echo "worst_window_mismatch_pct = $worst_window_mismatch"
echo "worst_step_ratio_from_50ua = $worst_step"

* Measure supply current with both switches idle
echo "charge_pump_dc: supply current"
alter VUP dc = 0
alter VUPB dc = high
alter VDN dc = 0
alter VDNB dc = high
foreach code 7 15
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8)
  alter VI0 dc = b0 * high
  alter VI1 dc = b1 * high
  alter VI2 dc = b2 * high
  alter VI3 dc = b3 * high
  op
  let supply_current = -i(Vsupply)
  let supply_power = supply_current * @Vsupply[dc]
  echo "supply_amps_code$code = $&supply_current"
  echo "supply_watts_code$code = $&supply_power"
end

* Measure leakage into VOUT with EN low at code 15
echo "charge_pump_dc: leakage"
alter VEN dc = 0
foreach state 0 1
  alter VUP dc = $state * high
  alter VUPB dc = (1 - $state) * high
  alter VDN dc = $state * high
  alter VDNB dc = (1 - $state) * high
  dc Vforce 0.3 $&top 0.05
  let leakage = i(Vforce)
  let leakage_max = vecmax(abs(leakage))
  let leakage_low = leakage[0]
  let leakage_high = leakage[length(leakage) - 1]
  echo "leakage_amps_at_0v3_updown$state = $&leakage_low"
  echo "leakage_amps_at_top_updown$state = $&leakage_high"
  echo "leakage_amps_worst_updown$state = $&leakage_max"
end

* Compare preset levels with their fractions
echo "charge_pump_dc: preset levels"
alter VPRESET dc = high
foreach select 0 1 2
  alter VPSEL0 dc = ($select - 2 * floor($select / 2)) * high
  alter VPSEL1 dc = floor($select / 2) * high
  op
  let level = v(preset_out)
  let fraction = level / @Vsupply[dc]
  let preset_current = -i(Vsupply_preset)
  echo "preset_volts_psel$select = $&level"
  echo "preset_fraction_psel$select = $&fraction"
  echo "preset_supply_amps_psel$select = $&preset_current"
end

* Step VDD by 5% either way with UP on at code 7 and mid-window
echo "charge_pump_dc: supply step"
alter VPRESET dc = 0
alter VUPB dc = 0
alter VDN dc = 0
alter VI3 dc = 0
alter Vforce dc = high / 2
foreach scale 0.95 1.05
  alter VEN dc = $scale * high
  alter VUP dc = $scale * high
  alter VDNB dc = $scale * high
  alter VI0 dc = $scale * high
  alter VI1 dc = $scale * high
  alter VI2 dc = $scale * high
  alter Vsupply dc = $scale * high
  op
  let current = -i(Vforce)
  echo "up_amps_code7_at_vdd_times_$scale = $&current"
  if $scale < 1
    set current_low = $&current
  else
    set current_high = $&current
  end
end
let sensitivity = 20 * ($current_high - $current_low) / ($current_high + $current_low)
echo "icp_pct_per_vdd_pct = $&sensitivity"
.endc
.end
